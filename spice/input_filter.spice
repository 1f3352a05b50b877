* -----------------------------------------------------------------------------
* input_filter.spice
* Series RC between input switch and comparator gate
* -----------------------------------------------------------------------------

.subckt input_filter in out vss

* Seven of these load the shared 1 kOhm VIN source, so the capacitor is held to
* about 53 fF to keep the settling time constant near 1.5 ns at ss and high
* capacitance. A 3 fC kick then moves the local node by roughly 30 mV rather
* than a few mV, and this is the same in calibration and in conversion.
xr in  out vss sky130_fd_pr__res_high_po w=1.41 l=3     ; about 1 kOhm, keeps the kick local over its first 0.1 ns
xc out vss     sky130_fd_pr__cap_mim_m3_1 w=5   l=5     ; about 53 fF, sets the settling of the shared VIN node

.ends input_filter
