* -----------------------------------------------------------------------------
* input_filter.spice
* Series RC between input switch and comparator gate
* -----------------------------------------------------------------------------

.subckt input_filter in out vss

* The pair kicks 2 to 4 fC onto its gate at every evaluation. The local
* capacitor takes that charge and the resistor keeps it off the shared VIN
* node, so the kick is the same in calibration and conversion. A 1 kOhm and
* 53 fF first cut left 8.4 mV of offset from the 1 kOhm VIN source.
xr in  out vss sky130_fd_pr__res_high_po w=0.35 l=10   ; about 9 kOhm, isolates the kick from VIN for a whole cycle
xc out vss     sky130_fd_pr__cap_mim_m3_1 w=14  l=14   ; about 0.4 pF, 3 fC moves it under 8 mV, time constant 3.7 ns

.ends input_filter
