=====================================
ravtrimflash design review findings
=====================================

1. Findings on the plan
=======================

The plan was reviewed before any circuit existed, by working concrete
cases through it. Each finding below names the failing case, its
severity, the fix taken and the test or run that covers it. The state
column says what the current circuit shows, on the extracted slice
unless it says otherwise, from single-bench runs (``signoff sim
signoff/ravtrimflash.toml BENCH --corner CORNER``) of this revision. The
README gives the figures of the CI run.

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 14 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - DR1
     - Trim step spreads 2.5 to 3 times between ss_cold at the 0.74 V tap
       and ff_hot at the 0.86 V tap against a window of 1.71, with the tail
       gate at VDD.
     - high
     - Tail gate driven from a threshold-referenced bias, hand table of
       Id/gm and node capacitances before sizing (design notes, section 2).
     - step bench, both end taps, three corners
     - open: the threshold-referenced bias holds, but on the extracted
       slice the steps on tap 1 run from 0.95 to 2.02 mV at tt, 0.93 to
       1.59 mV at ss_cold and 0.99 to 2.17 mV at ff_hot in the CI run of
       commit 882642d, listed (design notes, section 8.28)
   * - DR2
     - Raw offset sigma about 8.5 mV with a 1 um2 input pair.
     - high
     - Input pair 8/0.5 (4 um2), M3/M4 2/0.5 (1 um2), hand offset budget
       in the design notes.
     - offset bench, 30 samples at tt
     - met: 2.87 mV sigma on the extracted slice (CI run of commit 882642d)
   * - DR3
     - Kickback differs between conversion (shared VIN through 1 kOhm) and
       calibration (both inputs on the tap).
     - high
     - Identical input_filter on INP and INN of every slice, 9.5 kOhm and
       0.39 pF, sized from the kick charge.
     - threshold bench with all seven comparators on the shared VIN
     - partly covered: threshold error of at most 2.34 mV over three
       mismatch samples at three corners; the operating threshold minus
       the calibrated residual is printed, at most 1.06 mV at tt, 0.94 mV
       at ss_cold and 2.31 mV at ff_hot against 0.4 mV, inside the
       alternation band (CI run of commit 882642d, extracted slice), listed
   * - DR4
     - First CODE word after CAL_DONE came from the calibration
       configuration.
     - high
     - CAL is released first, CODE is enabled two cycles later and
       CAL_DONE one cycle after that.
     - macro bench (first word at VIN 0.90 V and at 0.70 V), logic test
       of the CAL, CODE enable and CAL_DONE order
     - covered
   * - DR5
     - Threshold row measured after a Tcl trim search, not the product's
       logic.
     - high
     - Threshold and macro benches calibrate with rtl/calibration.sv
       co-simulated through d_cosim, and the macro bench places VIN at
       every tap plus and minus 3 mV.
     - threshold and macro benches; planted pipeline slip
     - covered by the benches; the planted logic fault is not built and
       is listed
   * - DR6
     - Benches read the first evaluation after an operating point.
     - medium
     - Every decision follows at least two evaluations at its input in one
       continuous transient (``bench::decide`` refuses fewer).
     - tcltest of the bisection with a stand-in and with hysteresis
     - covered by tests/measure.test
   * - DR7
     - CI budget about half of what the benches need.
     - medium
     - Narrow search windows, continuous transients, one ngspice process
       per search.
     - CPU per bench from the sign-off run, in the README
     - covered: see DR18
   * - DR8
     - Alternate cycles see opposite ripple phases.
     - medium
     - The ripple bench reads the threshold on both alternate cycles and
       reports the larger shift.
     - ripple bench, four phases, three corners
     - covered: 1.57 mV at ss_cold, 2.18 mV at tt and 2.98 mV at ff_hot
       (CI run of commit 882642d)
   * - DR9
     - A filtered trim rail could still be settling when the MSB is judged.
     - medium
     - Trim bit drivers are kit inverters on VDD itself.
     - macro bench from a 20 ns supply ramp, RESETN two cycles later
     - covered

2. Findings of the second review
================================

A second reading of the plan and the specification raised four more
cases. They are listed in the following table under the project's own
numbers.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 14 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - DR10
     - Each SAR bit rested on one noisy decision. With a 1.9 mV step and
       0.8 mV rms noise, one flipped bit leaves 2.7 mV of residual, and the
       threshold budget had no noise line.
     - high
     - The logic takes a majority of seven decisions for the sign and for
       every SAR bit (61 cycles to CAL_DONE). The input noise is estimated
       by .noise in the noise bench.
     - logic test (61 cycles), macro bench (cal_cycles), noise bench
     - majority fixed; the half-unit centring and a noise line in the
       threshold budget are not built and are listed
   * - DR11
     - A resistor-fed tail bias follows VDD, so the step grows about 1.9
       times from ss_cold to ff_hot.
     - high
     - Threshold-referenced bias (Vgs/R) with a start-up circuit, and the
       project's own start-up row.
     - startup bench and the project's own row bias_startup (within 1 %
       by 100 ns after the supply ramp); step bench at three corners
     - bias fixed and start-up met; the step still misses at the corners
       and is listed
   * - DR12
     - Trim step and range are never checked on the extracted slice, and
       10 % more node capacitance moves both out of their window.
     - medium
     - Thresholds at codes 0, 1, 30 and 31 of both signs on the extracted
       slice at every corner.
     - configuration of kind analog for the drawn slice
     - not built: the slice is not drawn yet, listed
   * - DR13
     - X and Y on the upper NMOS of the NAND latch load the regeneration
       nodes by the last decision, so the threshold repeats the last
       decision by about one step.
     - high
     - X and Y drive the lower NMOS of each NAND stack, and the X and Y
       pull-ups are split into narrow fingers. The forced bench searches
       each threshold after both previous decisions and reports the
       larger error.
     - forced bench, and the project's own row latch_memory (at most
       1 mV between the two previous decisions)
     - fixed

3. Findings on the revised plan
===============================

The plan was revised after the first circuit, and a review of the
revision raised eight more cases, DR14 to DR21. Each is listed in the
following table with the test that covers it. Figures are from the
schematic unless marked extracted, made by ``signoff sim
signoff/ravtrimflash.toml BENCH --corner CORNER`` on the circuit of this
revision, and the README gives the figures of the CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 14 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - DR14
     - With constant-sum banks every code carries the old full-code
       load, so the 2.34 ns of the first circuit at tt gets worse.
     - high
     - Stacked tail of 20 fingers set by a per-slice replica, lvt
       cross-coupled pairs, precharge and latch, 2/0.35 um pair fingers;
       the schematic is sized for 1.8 ns at ss_cold.
     - delay bench at codes 0 and +-31, three corners
     - met in single runs on the extracted slice: 1.71 ns (tt), 2.22 ns (ss_cold) and 1.70 ns (ff_hot), timed 1 mV past the edge of the alternation band (design notes, sections 8.21 and 8.27)
   * - DR15
     - The step-spread budget left out the node capacitance, and the
       product of its terms exceeded the window.
     - high
     - Hand table reprinted with the constant-sum load, the tail and
       input-device currents and the node capacitance (design notes,
       section 2).
     - hand table; step bench on both end taps at three corners
     - open: the hand table gives a corner and tap product of 1.49, the tail's headroom on the 0.74 V tap adds a code term of 1.25 to 1.46, and the extracted slice misses the step rows (design notes, section 8.28), listed
   * - DR16
     - Switched tail gates pull a shared bias down at every clock edge.
     - high
     - No shared tail bias: each slice sets its own tail level with a
       replica and a 5 x 5 um MIM, and only the pfet mirror gate (pbias)
       is shared, decoupled to vdd.
     - startup bench with a clocked comparator on the replica level
     - covered: the level moves by at most 1.61 % peak to peak over a cycle at ff_hot, bias_startup met
   * - DR17
     - The first CODE word is wrong when VIN sits near an end tap
       through calibration.
     - high
     - Trim words change while the comparators are in reset, so each
       phase waits one slot; the handover lasts until the end taps see
       VIN within 1 mV (twelve cycles), and CAL_DONE comes on cycle 64.
     - macro bench (calibration at tap 7 + 3 mV) and macro_low bench
       (calibration restarted by a RESETN pulse at tap 1 - 3 mV), first
       word and CAL_DONE cycle at three corners
     - fixed: with a handover of eight cycles the first word at tap 7 + 3 mV read CODE[6] = 0 at ss_cold in the CI run; with twelve cycles the first word is right and function_corners is met at every corner, CAL_DONE on cycle 64 (CI run of commit 2f1e007; design notes, section 8.25)
   * - DR18
     - The CI budget exceeded its cap and the measured run times.
     - medium
     - Each binary bank group and each kit driver's parallel fingers are
       simulated as one device; the macro run is split into an upper and
       a lower run.
     - CPU table of the CI run in the README
     - open: in the CI run of commit 882642d the whole .ci/run took
       46 minutes and the threshold and macro runs up to 11.5 and 11.3
       CPU-minutes, on a machine that ran the earlier circuit's power bench
       at the same cost as this one's (README); 26 minutes and 6.7
       CPU-minutes in the CI run of commit 5f1386e; listed
   * - DR19
     - Tail current read per device, so the target had no bias point.
     - medium
     - At least 120 uA of tail current (60 uA a device) on every tap at
       ss_cold; the hand table prints both currents.
     - hand table, both end taps, three corners
     - met: at least 197 uA of tail current at ss_cold (hand table)
   * - DR20
     - Seven full-size replicas would take 0.72 mW.
     - medium
     - Replicas of one finger each, carrying twice the reference
       current.
     - hand table (replica current) and power bench
     - met for the replicas: 7 x 13.5 uA from 1.8 V, 0.17 mW at tt (hand table, schematic); the macro's power is still over its limit and listed (design notes, section 8.30)
   * - DR21
     - The replica's decoupling charges too slowly for bias_startup.
     - high
     - Level capacitor cut from 7 x 7 um to 5 x 5 um, with one clocked
       comparator on the replica in the start-up bench.
     - startup bench with 20 ns and 10 us ramps at three corners
     - met: 21.0 ns (tt), 22.2 ns (ss_cold) and 29.7 ns (ff_hot) against 60 ns with a 7 x 7 um plate on pbias (CI run of commit 882642d), and 40.7 ns at the worst crossing (design notes, sections 6 and 8.29)

4. Cases of the second review
=============================

The four cases of the second review of the plan are DR10 to DR13 above.
Their state on this revision is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - Id
     - What was done
     - State
   * - DR10
     - The logic takes a majority of seven decisions for the sign and
       for each SAR bit, and a centring unit on the node opposite the
       sign's bank holds the residual within half a step during the
       search. The threshold budget in the design notes has a noise
       line from the noise bench's .noise estimate.
     - fixed: majority of seven and centring unit in the logic, noise line in the budget (design notes, section 3)
   * - DR11
     - Threshold-referenced bias (Vgs/R with an lvt reference device),
       whose current rises about 1.4 times from ss_cold to ff_hot, with
       its start-up row bias_startup.
     - fixed for the bias (bias_startup met at every corner); the step rows it feeds are still open and listed
   * - DR12
     - The drawn slice's extracted netlist is simulated at codes 0, 1,
       30 and 31 of both signs at every corner, with the untrimmed
       offset, in the slice's own configuration.
     - built: the slice configuration runs the trim bench at every corner; its largest step misses at ff_hot (2.1 mV), and its smallest step and range miss at ss_cold, all listed (CI run of commit 882642d)
   * - DR13
     - X and Y drive the lower NMOS of each NAND stack, and the forced
       bench searches each threshold after both previous decisions.
     - fixed: latch_memory is met at 0.75 mV (tt), 0.94 mV (ss_cold) and 0.53 mV (ff_hot) since the X and Y precharge of DR33 (CI run of commit 882642d); it misses at two ff crossings, listed

5. Findings on the drawn slice
==============================

A later finding on the drawn slice is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 14 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - DR33
     - ss, 1.62 V, 105 C: X and Y miss the rail after reset; end-tap thresholds land 4.2 mV off.
     - high
     - Standard-pfet X and Y precharge, 2.5/0.15 um.
     - forced_offset_end_taps, ss_hot corner
     - met: 2.08 mV
