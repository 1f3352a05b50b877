==========================
ravtrimflash design notes
==========================

1. Design
=========

Each comparator slice holds a StrongARM latch, two constant-sum trim
banks, three input switches, two input filters, an SR latch, the trim
line drivers and a tail replica. The input pair is nfet_01v8_lvt, ten
fingers of 2/0.35 um a side (7 um2). Fingers of 0.35 um carry the most
current per um at ss_cold on the 0.74 V tap, where the common source has
only about 40 mV above VSS. The cross-coupled pairs (NMOS 2/0.35 um, PMOS
4/0.35 um), the precharge devices of P and Q (1/0.35 um) and the SR latch
are lvt, because the standard threshold voltages of the NMOS and PMOS
together nearly fill 1.62 V at ss_cold. X and Y are precharged by
standard pfets of 2.5/0.15 um, which bring the node that fell back to the
rail within the low phase at every code, also at ss devices, 1.62 V and
105 C (section 8.32).

The tail is a stack of 20 fingers: a clock switch of 0.63/0.15 um on top
of a current device of 1.26/0.15 um whose gate sits at the slice's level.
The level comes from tail_replica, one finger each of the input device,
the switch and the current device, fed from a pfet mirror on the shared
pbias. The replica's input finger sits on the slice's own tap, so each
tail finger carries the replica's current whatever headroom the tap
leaves. tail_bias sets pbias from a threshold-referenced loop, in which
the current is Vgs(Mref)/Rref and does not follow VDD. Mref is lvt with
l = 2 um, which runs near its zero-temperature point, so the current rises
about 1.4 times from ss_cold to ff_hot.

Each regeneration node carries a trim_bank of nfet_01v8 MOSCap units of
0.42/0.42 um. The bank on X holds the groups of X's own word (1, 2, 4, 8
and 16 units) and, driven in the opposite sense, the groups of Y's word,
so the on-units of X and Y always add up to 62 and Cx + Cy does not change
with the code. Each node also has one centring unit, which the logic turns
on during the SAR search on the node opposite the sign's bank, so the
search ends with the residual within half a step either side. Each binary
group is one device of the group's total width in the schematic and equal
units in the layout. The line drivers are kit inverters and buffers on
VDD, simulated with their parallel fingers merged (line_inv_N and
line_buf_N, written by ``scripts/gen/line_driver.tcl``).

Each input reaches its gate through a transmission gate and an
input_filter of about 9 kOhm and 0.39 pF. INP takes VIN in operation and
the tap in calibration. INN takes the tap through an identical, always-on
switch. Each tap reaches its slice through a 7 kOhm res_high_po in the
core (section 8.22). The ladder's taps carry two 30 x 30 um MIM units each
(about 3.6 pF), cut from 43.6 pF in the first circuit.

The comparators' latches feed two rows of kit flops on one clkbuf_8. The
decision register feeds the calibration logic, and its clock passes a
kit clock gate (dlclkp_1) enabled by CAL, so it stops once the words are
frozen (section 8.30). The CODE register is held in reset until the logic
enables it. The logic waits one slot after each trim change and holds a
handover of twelve cycles after CAL release, so CAL_DONE rises on cycle
64 (section 8.25).

2. Trim step sizing
===================

The step follows Vos = 2 dC / (2 Cpq + Cx) x Id/gm. The table below is
printed by ``tclsh scripts/hand_table.tcl`` from operating points of the
schematic at the start of regeneration, with the sign-off corners' model
files (ss with high and ff with low resistors). Irep is the current of
the slice's replica (twice the loop current of tail_bias), Id the current of one side of the input pair and It the tail's. Cx is given at
code 0 and with X's word at 31, and Cy with X's word at 31, so Cx 0 is
half of the constant sum. Con and Coff are one unit on and off. The step
column applies the equation to one unit. Currents are in uA,
capacitances in fF, voltages in V and steps in mV.

.. code-block:: text

   corner     tap Irep uA  Id uA  It uA  Id/gm    Vs  level    Cpq   Cx 0  Cx 31  Cy 31    Con   Coff   step
   ss_cold   0.74   11.1   98.7  197.5  0.061 0.030  1.113  15.98  71.94 104.90  38.68  1.502  0.448  2.482
   ss_cold   0.86   11.6  113.0  226.0  0.066 0.122  0.900  20.04  74.04 107.24  40.73  1.502  0.448  2.425
   tt        0.74   13.5  129.0  258.0  0.075 0.069  0.898  14.80  74.08 107.99  40.19  1.511  0.426  3.153
   tt        0.86   13.6  134.2  268.4  0.077 0.167  0.835  16.10  75.03 109.03  41.13  1.511  0.426  3.129
   ff_hot    0.74   15.5  152.6  305.1  0.089 0.109  0.819  13.71  81.92 118.36  46.83  1.519  0.412  3.609
   ff_hot    0.86   15.5  154.6  309.3  0.090 0.210  0.784  14.36  82.58 119.09  47.46  1.519  0.412  3.587

The table is for tail fingers of 0.63/0.15 um (switch) and 1.26/0.15 um
(current), section 8.21, and the X and Y precharge devices of section
8.32. The tail carries at least 197 uA on
every tap at ss_cold, against the 120 uA that the plan asks for, and the
replica regulates on every tap at every corner. At tt the seven replicas
draw 7 x 13.5 uA from 1.8 V, 0.17 mW against the plan's 0.2 mW. An
earlier reading of 0.34 mW counted the replica current twice. With the
first fingers of this revision (0.42/0.15 um and 0.84/0.15 um) the
replica could not carry its current at ss_cold on the 0.74 V tap, its
level rose to the mirror's limit (1.371 V) and the tail ran at 177 uA.

The step spread is the product of three terms, as the plan's budget
counts it:

* Corner term, 3.609 / 2.482 = 1.45 at the 0.74 V tap. Id/gm alone moves
  1.46 times from ss_cold to ff_hot. The node load moves the other way
  (2 Cpq + Cx 0 is 103.9 fF at ss_cold and 109.3 fF at ff_hot, 0.95), and
  the unit's on-minus-off capacitance moves by 1.05.
* Tap term, at most 2.482 / 2.425 = 1.02 (ss_cold), because the replica
  holds the current per device nearly equal on both end taps.
* Code term. The constant sum holds the node load, so the table gives no
  code term. The step bench measures what remains (section 8.28).

The product of the corner and tap terms is 3.609 / 2.425 = 1.49 against
the plan's 1.52, so the code term has almost no room. Cpq is largest at
ss_cold on the 0.86 V tap (20.0 fF against 16.0 fF on the 0.74 V tap).
There the source of the pair sits highest above VSS and the input devices
are furthest into saturation, which moves their gate-to-drain and
junction charge. That cause was read from the operating points and not
isolated by a run.

The equation overstates the simulated step by about 1.5 times, because
the imbalance on X and Y acts only in the propagation phase.

3. Offset and threshold budget
==============================

Each pair's share of the raw offset is computed from the kit's matching
constants in the following table. A pair differs by sqrt(2) times the
constant over sqrt(WL). The lvt constant is used for the pfet pair too.

=================  ================  ========  =========  ==============  ===========
Pair               Device            WL (um2)  Pair (mV)  Gain to input   Input (mV)
=================  ================  ========  =========  ==============  ===========
input pair         lvt 10 x 2/0.35   7.0       2.92       1               2.92
NMOS pair M3/M4    lvt 2/0.35        0.7       9.22       3 or more       3.07
PMOS pair M5/M6    lvt 4/0.35        1.4       6.52       6 or more       1.09
total                                                                     4.38
=================  ================  ========  =========  ==============  ===========

The total of 4.4 mV is within the plan's 5.0 mV. The offset bench
measures the sigma over 30 fixed-seed samples at tt, and the raw offset
at ss_cold and ff_hot is recorded outside CI (section 6).

After calibration the threshold error is the sum of the following terms.

=====================================================  ============  =======================================
Term                                                   Size (mV)     Source
=====================================================  ============  =======================================
residual after the search, half a step with centring   up to 1.0     step bench, largest step / 2
input noise, 3 sigma of the .noise estimate            about 0.7     noise bench, 0.22 mV rms at tt
ladder mismatch                                        0.35          res_high_po body matching
operating minus calibrated threshold                   up to 1.06    threshold bench print at tt
=====================================================  ============  =======================================

The noise line is an estimate, because ngspice's devices are silent in a
transient and ngspice has no periodic noise analysis. The operating minus
calibrated term is the largest, and it is the subject of section 5.

4. Bias and start-up
====================

pbias is decoupled to VDD by a 7 x 7 um MIM (section 8.29), so the mirror's gate
follows supply ripple and each replica's current stays flat. Each level
is decoupled to VSS by a 5 x 5 um MIM. The startup bench holds the bias,
one replica on the 0.74 V tap and one clocked strongarm, and measures the
time from the end of a 20 ns or 10 us supply ramp until the level and
vdd - pbias stay within 1 % of their final values. With a 7 x 7 um level
capacitor the 20 ns ramp gave 24.8 ns at tt, 52.3 ns at ff_hot and
73.7 ns at ss_cold (``signoff sim ... startup --corner CORNER`` on the
schematic), against the 60 ns of bias_startup. At ss_cold the level
approaches the mirror's limit, where the net charging current is the small
difference of two nearly equal currents. A 5 x 5 um capacitor gave
28.1 ns, 50.9 ns and 37.6 ns in the same runs. At ff_hot vdd - pbias
takes 47.1 ns either way. In the steady state of those runs the level
moves by 0.37 % (ss_cold), 0.79 % (tt) and 1.61 % (ff_hot) peak to peak
over a cycle, so the ff_hot level stays within 1 % of its mean. With the
wider tail fingers of section 8.21 the same bench gave 22.3 ns at tt,
41.4 ns at ss_cold and 47.1 ns at ff_hot. With the 7 x 7 um plate on pbias of section 8.29 it
gave 21.0 ns at tt, 22.0 ns at ss_cold and 29.7 ns at ff_hot.

5. Input network and kick
=========================

VIN reaches the seven gates on a slow mode of 8.1 ns at tt and 9.9 ns at
ss_cold (macro bench), and every gate is within 1 mV of a 100 mV step
36.7 ns (ff_hot), 38.9 ns (tt) and 50.1 ns (ss_cold) after it (``signoff
sim ... macro --corner CORNER``, extracted slice at ff_hot, schematic at
tt and ss_cold). The plan asks for 1.5 ns. The mode is set by the filter
(9 kOhm and 0.39 pF, 3.7 ns) together with the 1 kOhm source and the
seven filter capacitors on the shared VIN node.

The filter is there because of the pair's kick. During regeneration the
decision-dependent swing of P and Q couples a differential kick of up to
about 10 mV onto the gates, and the common-mode kick on the filter
capacitors is about 60 mV at every evaluation. Part of the differential
kick is still on the gates at the next evaluation, about 0.5 mV, so near
its threshold a comparator alternates its decisions. With a static input
the band of alternation was about 0.4 mV at ss_cold, 0.6 mV at tt and
1.2 to 1.5 mV at ff_hot (scratch runs of one slice with ideal inputs,
outside CI). The same effect makes the threshold depend on the previous
decision (forced bench, latch_memory) and shifts the operating threshold
against the calibrated one, because in operation INP sees the shared VIN
node with six other comparators' kicks and INN sees its own tap.

Three attempts to reduce the kick were recorded, each in one slice at tt
and ff_hot on the schematic in scratch runs outside CI:

1. Clock-coupled compensation capacitors onto the gates cut the common-mode
   swing but not the alternation band, and cost about 0.14 mW of clock
   power. Not kept.
2. Neutralising capacitors from the opposite drain onto each gate left the
   band unchanged. Not kept.
3. Filter changes. Half the resistance gave a band of about 0.8 mV at
   ff_hot, twice the resistance a wider band, and a 20 x 20 um filter
   capacitor about 1.0 mV. None moves the slow mode to 1.5 ns while
   keeping the kick off the shared node. Not kept.

input_settling therefore stays on the list with the best figure, and so
does the operating-minus-calibrated print. latch_memory is met since the
X and Y precharge of section 8.32, which removed a reset memory of the
opposite sign that had been read as part of the kick's.
A cascode between the pair's drains and the cross-coupled NMOS, which
holds the pair's drains still during regeneration, is the next step.

The threshold bench prints each tap's operating threshold minus its
calibrated residual (design review, DR3). Both are found by bisections
that stop at 0.2 mV, and both end inside the band of alternation, where
the decision follows the history of the probes rather than the input
(section 8.31). The print therefore compares two points of the same band
and is bounded by its width, about 0.6 mV at tt and 1.2 to 1.5 mV at
ff_hot with a static input, more than by any difference between the
configurations. It can reach 0.4 mV only when the kick that sets the band
is cut, which the three attempts above did not do, so
threshold_residual_print stays on the list with its figure.

6. Records outside CI
=====================

The raw offset at the extreme corners was run once outside CI, 30
fixed-seed samples each, with ``signoff sim signoff/ravtrimflash.toml
offset --corner CORNER --samples 30`` on the schematic slice (before the
slice's layout key was set). The figures are given beside the hand budget
of section 3 in the following table.

=========  ===================  =====================  ==============
Corner     Sigma (mV)           Range of samples (mV)  Hand budget
=========  ===================  =====================  ==============
ss_cold    2.53                 -5.05 to +5.29         4.38
ff_hot     3.04                 -5.90 to +3.79         4.38
=========  ===================  =====================  ==============

Both measured sigmas lie below the hand budget, which takes the
smallest gain from each regeneration pair to the input.

The corner crossings were run once with ``make crossings`` on the circuit
with the X and Y precharge of section 8.32 (extracted slice; the
start-up deck is schematic). The crossings are ss devices with 1.98 V and
-40 C (ss_cold_hv), ff devices with 1.62 V and 105 C (ff_hot_lv), and the
passives against the devices: ss with low resistors and capacitors at
1.62 V and -40 C (ss_cold_rlow), and ff with high ones at 1.98 V and
105 C (ff_hot_rhigh). Their figures are given in the following table.

==============  ============  ===========  ===========  ============  ===========
Crossing        Delay (ns)    Forced (mV)  Memory (mV)  Noise (mV)    Start (ns)
==============  ============  ===========  ===========  ============  ===========
ss_cold_hv      1.98          0.45         0.50         0.171         35.1
ff_hot_lv       1.72          3.02         1.50         0.260         35.5
ss_cold_rlow    2.01          0.70         0.31         0.179         31.0
ff_hot_rhigh    2.11          2.14         2.22         0.249         40.7
==============  ============  ===========  ===========  ============  ===========

Every block works at every crossing. forced_offset misses at ff_hot_lv
(3.02 mV against 3 mV), and latch_memory misses at ff_hot_lv and
ff_hot_rhigh (1.50 mV and 2.22 mV against 1 mV). Both cases are listed
in ``signoff/pending``. At ff_hot_lv both forced signs leave the
threshold 1.4 mV to 3.0 mV below the tap, so the calibration itself ends
low there, and the cause is not traced yet. With the old precharge the
same crossings gave 1.17 mV and 2.02 mV of forced offset and 0.13 mV and
0.84 mV of memory at those two crossings (commit 2f1e007). An earlier run
of the crossings gave 68.1 ns of start-up at ff_hot_rhigh, which section
8.29 mended.

7. CPU budget
=============

The sky130 kit's devices are subcircuits, so a macro deck spends most of
its fixed time in subcircuit and parameter expansion. The first macro
deck of this revision, with the kit's line driver cells, took 104 s in
expansion and 30 s in parsing, and 2.9 s of CPU a clock cycle at tt (a
scratch run of 80 ns with ``rusage``). With the drivers' parallel fingers
merged into one instance each, the same run took 34 s and 10 s, and
about 1.3 s a cycle, and the macro bench at tt fell from 1329 s to 738 s.
A smaller time step or a looser relative tolerance did not help: the
number of time points is set by the regeneration.

The threshold bench is the largest. Its first form spent, alone at tt,
about 120 s of ngspice CPU on the calibration, about 57 s on each tap's
operating threshold (eight probes of three evaluations and a rest after
each move, about 1.65 s a cycle) and about 60 s on the residuals, and in
the CI run of commit 2f1e007 its runs took 11.8 to 15.1 CPU-minutes side
by side. A maximum time step of 0.5 ns in place of 0.1 ns gave the same
cost (134 s and 138 s for three taps, scratch runs outside CI). A scratch
run of 100 ns of the macro deck at tt took 2051 time points and 8992
Newton iterations and spent 77 % of its time evaluating devices: 1267
MOS devices, 117 in each slice and 432 in the registers' kit cells. The
cost of a run is therefore set by the clock cycles that it simulates,
and section 8.31 cut the operating search from about 28 cycles a tap to
about 9, in a deck without the logic's bridges, where a cycle costs about
half as much. Listing the benches longest first and running the slice's
configuration beside the macro's cut the whole .ci/run from 68 to 35
minutes of wall time, and the threshold bench's new form to 26 minutes
(CI run of commit 5f1386e). The CI run of commit 882642d took 46
minutes, on a machine that ran the circuit of commit 48aaa89 at the same
cost as the present one (README, section 3.1).

The macro run is split into an upper run (calibration at tap 7 + 3 mV,
taps 7 to 4 and the 100 mV step) and a lower run (calibration restarted
by a RESETN pulse at tap 1 - 3 mV, taps 1 to 3), so each run stays within
the budget of one bench.

8. Design failures
==================

Each failure met while building the first cut is listed below with its
cause and fix.

8.1 Input filter kick
---------------------

The first input filter (1 kOhm and 53 fF) left an untrimmed offset of
8.4 mV at tt (offset bench, ``signoff sim ... offset --corner tt --samples
0``). The cause is the 1 kOhm VIN source. A 3 fC kick moves a 53 fF gate
node by about 57 mV, and the part of it that returns through VIN differs
from the part that returns through the tap. The filter was raised to about
9.5 kOhm and 0.39 pF, which gave -0.54 mV in the same run. Smaller
capacitors left more (0.2 pF: -0.63 mV, 0.1 pF: -1.04 mV).

8.2 Slow input network
----------------------

With the larger filter, VIN reaches the seven gates with a slow mode of
about 7 ns, against 1.5 ns in the plan. The first macro run at tt read
CODE[0] = 1 at 3 mV below tap 1, because the four-cycle hold after a 163 mV
move had not settled. The holds of the macro bench were lengthened to 6 to
12 cycles, and the threshold bench rests VIN on each tap for six cycles
and reads the third evaluation of every probe. A faster input needs a
smaller kick, not a smaller filter, and stays open.

8.3 Tail bias
-------------

The first tail driver passed vbias through a PMOS alone, whose body effect
left the tail gate short of vbias. A parallel NMOS now passes the high
level. The first bias decoupling was large enough that vbias was still
rising when the sign phase ran. It was cut to 1 pF, and the startup bench
shows vbias within 1 % about 40 ns after a 20 ns supply ramp at tt. At
ss_cold the reference loop lacked headroom with standard-threshold devices,
so the loop devices are lvt. A 0.42/20 um pfet for the start-up pull-up
failed the model's parameter check at ss, and 0.5/8 um is used.

8.4 Latch load memory
---------------------

A 1.5 um pull-up finger on X in the SR latch changed its gate capacitance
by 0.2 fF (6 %) with the stored state at ff and 105 C. The pull-ups are cut
into 0.42 um fingers, and X and Y drive the lower NMOS of each NAND stack,
whose load does not depend on the state.

8.5 Co-simulation bridge
------------------------

ngspice's Icarus bridge hung, or dropped every change, when the Verilog
module had an output port wider than 32 bits. The d_cosim wrapper now cuts
the 73 output bits into ports of at most 18 bits. The instance still has
one input vector and one output vector.

8.6 Bench time step
-------------------

The Tcl benches first ran their transients with a 10 ps step, which also
capped ngspice's internal step. The threshold bench then spent more than
ten minutes on its first tap. Slices now run at 25 ps and the macro-level
benches at 0.1 ns. The untrimmed offset of one slice moved by 0.12 mV
between 10 ps and 0.1 ns.

8.7 Step compression
--------------------

After the carry fix of section 8.8, the step bench at tt (``signoff sim
... step --corner tt``) found steps from 0.84 mV to 1.94 mV on the
schematic, against 1.17 mV to 2.0 mV. Every code adds on-units to the node that already carries them, so Cxy nearly
doubles from code 0 to code 31 and the incremental step falls roughly
with the square of the node capacitance. Larger fixed capacitance on X and
Y cuts the compression only slowly, because the ratio of the last to the
first step is about (A / (A + 31 dC))^2, with A = 2 Cpq + Cxy at code 0.
Holding the step within 10 % would need A near 0.5 pF, which would cut the
step tenfold. A trim that keeps the sum of the X and Y loads constant, or
a weighting that grows with code, is the likely way out. This is open and
the step rows are listed.

8.8 Carry step
--------------

The first step bench at tt found its smallest step, 0.64 mV, at the code
15 to 16 carry, while the steps at code 30 to 31 were 1.1 to 1.4 mV. All
units are equal, so the carry should not stand out. X couples into the bit
lines through the units' channels while it falls, and an inv_1 holds the
16-unit line no better than the 1-unit line. The bit drivers now grow with
their groups (inv_1, inv_1, inv_2, inv_4, inv_8). In the same bench the
carry step rose to 1.33 mV at tap 1 and 1.46 mV at tap 7, and the smallest
step moved to the end of the range (0.84 mV, code -31 to -30 at tap 1).

8.9 Regeneration delay
----------------------

The delay bench at tt gave 2.18 ns (falling output, code +31) and 2.34 ns
(rising output, code -31) on the schematic at 1 mV overdrive, against
2.3 ns. The full bank doubles the load on X or Y, and the tail runs at
only 40 to 65 uA. Cross-coupled pairs of 3.4/0.3 um in place of 2/0.5 um
gained only 0.07 ns. The row is listed until the slice is resized and
drawn.

8.10 No regeneration at ss_cold
------------------------------

At ss_cold every comparator of the macro decided 0 whatever its input, so
the calibration drove every word to y 31 and CODE stayed at 0 (macro bench
in the CI run). A scratch ngspice run of one slice at ss_cold, outside
CI, with VIN 20 mV above tap 4, showed why. The tail gate reached only
0.95 V by the end of the 2.5 ns evaluation, X fell only to 0.84 V and Y to
1.36 V, and the latch kept its old state. The tail driver is too weak. Its
1 um PMOS sees only about 1 V of gate drive from vbias, and its NMOS half
stops a threshold below the clock. In the same scratch run with a 4 um
PMOS and a 2 um NMOS in the tail driver, the tail gate reached 1.01 V,
X fell to 0.12 V and the decision was right. The larger driver is not yet
in the slice, because every corner figure must then be run again. Until it
is, the ss_cold runs of most benches abort or read nonsense, and their rows
are listed.

8.11 Logic test deck
-------------------

In the co-simulated logic test, a ``>`` inside an ngspice ``let`` was taken
as output redirection, so the count of trim moves after CAL stayed at 0
whatever happened. The comparison is now written with ``gt``.

8.12 Comparator too weak for the constant-sum load
--------------------------------------------------

A trial of the constant-sum banks on the first circuit's comparator,
outside the project, gave over 2.45 ns for a 1 mV decision at tt and no
regeneration at ss_cold on tap 1. The tail now stacks a clock switch over
a current device set by the slice's own replica (section 1), carries at
least 177 uA at ss_cold (hand table), and the regeneration devices and
the SR latch are lvt. A standard pfet precharge left the last winner
15 mV short of the rail after the 2.5 ns low phase at ss_cold, so the
precharge was made lvt too (section 8.32 gives the present X and Y
devices). This closes sections 8.7, 8.9 and 8.10 on the
schematic. The macro bench decides every code right at ss_cold and tt
(section 6 and the README).

8.13 Subcircuits of 100 ports
-----------------------------

The first macro deck of this revision decided 0 on every comparator,
because ngspice leaves a subcircuit with 100 or more ports unconnected
without an error. The analog top level had 106. It is split into core
(98 ports) and registers, which the benches instantiate side by side.
A test of the bench fixtures checks that the core's instance line holds
fewer than 100 nodes.

8.14 Tcl regular expressions
----------------------------

Tcl takes a whole regular expression's greediness from its first
quantifier. A lazy body after a greedy first quantifier ran on to the last
``.ends`` of a netlist, so the input-device look-up and the line driver
generator make their first quantifier lazy too. The look-up has tests on
a schematic and an extracted netlist in tests/cases.

8.15 Equal fingers and mismatch
-------------------------------

Equal fingers written as one kit instance with ``m`` alone draw one
mismatch sample for all of them at one finger's area, which overstates
the offset. They are written with ``m=N mult=N``, so the kit scales its
draw to the total area.

8.16 Hand table at the wrong corners
------------------------------------

The first reprint of the hand table used the plain ss and ff model
sections, with typical resistors. The sign-off corners pair ss with high
and ff with low resistors, which moves the reference current by about
10 %. The table now reads the sign-off corners' model files.

8.17 Dithering near the threshold
---------------------------------

The step bench first read one decision per probe and tracked each
threshold upwards. Near its threshold the comparator alternates its
decisions (section 5), so the steps came out noisy (0.9 mV to 2.4 mV at tt
for a step that the hand table puts near 1.9 mV). The bench now tracks the
lower edge from below with a vote of three decisions (any one high), which
finds the same edge of the alternation band at every code.

8.18 Regeneration node wiring
-----------------------------

The first drawn slice ran X and Y along the whole bank row and carried
about 51 fF of wiring on each. The banks are now folded into a cross of
row pairs that share a poly gate bar, and X and Y run on short spines from
the regeneration rows, which brought the extracted wiring to 14.5 fF and
14.6 fF (Magic extraction in ``signoff run signoff/ravtrimflash_slice.toml
--only drc,lvs,pex``).

8.19 Level start-up at ss_cold
------------------------------

bias_startup missed at ss_cold with a 7 x 7 um level capacitor (73.7 ns
against 60 ns). The cause and the fix are in section 4.

8.20 Macro CPU time
-------------------

The first macro run of this revision took 1329 s of CPU at tt, over the
10 minutes of one run. The kit's driver cells held most of the devices.
Section 7 gives the fix.

8.21 Clock to output on the extracted slice
-------------------------------------------

clock_to_output was met on the schematic at ss_cold (1.94 ns, delay bench)
but the extracted slice gave 2.37 ns against 2.3 ns (``signoff sim
signoff/ravtrimflash.toml delay --corner ss_cold``), 0.43 ns more from the
drawn wiring. At ss_cold on the 0.74 V tap the replica ran out of headroom
(section 2), so the tail ran at the current that its 0.42/0.15 um switch
and 0.84/0.15 um current fingers allow. The attempts are listed below.

1. Resized comparator of this revision (stacked tail, lvt regeneration
   and latch): 1.94 ns on the schematic and 2.37 ns extracted at ss_cold.
2. A replica mirror of three pfet fingers in place of four, which brings
   the replica back into regulation at ss_cold: 1.94 ns on the schematic
   at ss_cold (scratch run), no gain, and less current at tt. Not kept.
3. Tail fingers of 0.63/0.15 um (switch) and 1.26/0.15 um (current), with
   the tail row of the layout re-placed for them: 1.68 ns on the schematic
   and 2.22 ns extracted at ss_cold. Kept. The level then regulates at
   ss_cold (1.114 V), and the startup bench gave 41.4 ns on the schematic
   at ss_cold against 37.6 ns before.

8.22 Operating threshold against the calibrated one
---------------------------------------------------

The threshold bench at tt gave operating thresholds 1.1 mV to 2.0 mV below
the taps on the nominal devices, and the operating threshold minus the
calibrated residual was -0.7 mV to -2.4 mV (``signoff sim ... threshold
--corner tt --samples 0``, schematic slice). Every comparator's gates
take a common-mode kick at every evaluation and give it back through the
filter resistors. inp gives it to the shared vin node, where seven kicks
meet the 1 kOhm source, and inn to its tap, which the ladder's capacitor
holds still, so at the next evaluation inp still holds more of the kick
than inn. A 7 kOhm res_high_po in each tap line, ahead of the slice,
makes the two paths alike. In a scratch run with the resistor in the
slice's tap switches the errors were all +0.23 mV and the difference at
most 0.80 mV. With the resistor in the core, ahead of the replica too,
and the extracted slice, the same bench gave errors of -0.33 mV to
-0.98 mV and a difference of at most 0.52 mV. The difference stays above
the 0.4 mV target and is listed.

8.23 Ripple bench read unsettled probes
---------------------------------------

The ripple bench at ss_cold gave shifts of 5.0 mV to 5.5 mV against 3 mV
(``signoff sim ... ripple --corner ss_cold``). Each probe was read at the
second evaluation after the input moved, while the slice's input settles
with about 4.5 ns, so the quiet threshold, searched over 120 mV, was off
by up to several mV. Each probe is now read at the fourth evaluation, and
the same runs gave 1.48 mV at ss_cold, 1.90 mV at tt and 2.98 mV at ff_hot
(phase 0 deg). A mirror of three fingers had given 1.24 mV with the old
reading. It was not kept, because with settled probes it gave 2.65 mV at
tt and 3.02 mV at ff_hot.

8.24 Planted circuit fault behind the drawn slice
-------------------------------------------------

The first planted circuit fault turned one complement-line buffer into an
inverter in the slice's schematic. Once the benches simulate the
extracted slice, a schematic change inside the slice no longer reaches
the rows, and the same change drawn in the layout broke its routing.
Faults in blocks that are not drawn were tried next. A reference resistor
of twice its length left bias_startup met at ss_cold (38.3 ns) and made
the delay bench stop without a figure, because the comparator no longer
reversed its decision within one evaluation. A ladder unit 1.5 times its
length made the forced bench stop when its search window grew past its
preset level. Neither counts as a catch. The planted circuit fault is
therefore CODE bit 5 registered from comparator 4, which the macro bench
counts as wrong codes between tap 5 and tap 6.

8.25 First word at ss_cold
--------------------------

In the CI run the upper macro run at ss_cold read CODE[6] = 0 in the
first CODE word after calibration with VIN at tap 7 + 3 mV, the case of
DR17, while every later word and the lower run were right. Single-bench
runs of the macro at ss_cold before the tap resistors, the wider tail and
the extracted slice gave no wrong code. The cause is not traced yet. The
likely one is the handover. At CAL release the seven filter capacitors,
charged to their taps, pull VIN down, and at ss_cold VIN recovers with
about 10 ns, while the handover is a fixed count of cycles.

The macro bench measured a slow mode of 11.65 ns at ss_cold. With eight
handover cycles the first CODE word takes the evaluation that starts
about 35 ns after CAL release, three time constants, so a few mV of the
droop are still on the gates when the overdrive is 3 mV. That estimate
was not checked on the waveform. The handover now lasts twelve cycles,
which brings CAL_DONE to cycle 64, the specification's limit. A single
run of the upper macro bench at ss_cold then read the right first word
(1 1 1 1 1 1 1), no wrong code and CAL_DONE on cycle 64 (``signoff sim
signoff/ravtrimflash.toml macro --corner ss_cold``, extracted slice).

8.26 Residual search against an alternating comparator
------------------------------------------------------

In the CI run the threshold bench stopped at ff_hot on its third mismatch
sample. Its residual search in the frozen-word deck reads one decision a
probe, and channel 1 decided high at a lower shift and low at a higher
one, because near its threshold it alternates (section 5). The operating
thresholds of that run were all within 0.98 mV.

The band is narrower than 2.5 mV at every corner, so each residual window
now reaches 2 mV either side of the operating error, both ends decide
low and high, and the bisection returns a point inside the band, as the
operating search does. Single runs of the threshold bench (three samples
each, extracted slice) then gave every figure: threshold errors of at
most 0.98 mV at tt, 0.80 mV at ss_cold and 2.02 mV at ff_hot.

8.27 Delay overdrive inside the alternation band
------------------------------------------------

In the CI run the delay bench stopped at tt and ff_hot with the wider
tail on the extracted slice. It sets the input 1 mV past a threshold found
from single readings, and there the comparator still alternated, so its
check that the input decides the expected way before the timed
evaluation failed (code 0 at tt, code +31 at ff_hot).

A scan of one slice at tt and code 0 (six decisions at each input, 0.25 mV
apart, in both directions) showed the band from 0.7400 V to 0.7410 V,
the same from below and from above. After low decisions the threshold is
the band's lower edge, and after high decisions its upper edge. The bench
now searches the edge that the timed evaluation's history sets, with a
vote of six decisions a probe (any high for a rising output, all high for
a falling one), holds the input 1 mV past it, and runs two evaluations
three codes away before the timed one. Single runs on the extracted slice
gave 1.71 ns at tt, 2.22 ns at ss_cold and 1.70 ns at ff_hot (``signoff
sim ... delay --corner CORNER``). The band at code 0 was 1.25 mV wide at
tt, 0.50 mV at ss_cold and 2.10 mV at ff_hot.

8.28 Trim step rows
-------------------

On the extracted slice the step rows miss at every corner. A single run
of the step bench at tt on tap 1 (``signoff sim ... step --corner tt``)
gave steps of 0.90 mV to 1.87 mV and a range of +47.2 mV and -38.5 mV.
The negative codes average 1.24 mV a step and the positive codes
1.52 mV, and the eight steps at each end average 1.20 mV and 1.68 mV. In
the CI run the steps on tap 1 were 0.94 mV to 1.44 mV at ss_cold and
1.08 mV to 2.42 mV at ff_hot.

The code term is set by the tail's headroom. At a trim threshold the
input sits up to 47 mV from the tap, and the pair's common source moves
with it. On the 0.74 V tap the source sits 30 mV (ss_cold) to 110 mV
(ff_hot) above VSS, so the tail's switch and current fingers work near
triode and their current follows the source. Operating points of the
hand table's deck with INP at the tap minus 40 mV, at the tap and at the
tap plus 40 mV (schematic, scratch runs) gave the following tail
currents.

=========  =============  ==========  =============
Corner     tap - 40 mV    tap         tap + 40 mV
=========  =============  ==========  =============
ss_cold    164 uA         197 uA      240 uA
tt         231 uA         258 uA      289 uA
ff_hot     284 uA         305 uA      328 uA
=========  =============  ==========  =============

The step follows Id/gm, so it grows from the negative to the positive end
of the range with the tail current, which changes 1.25 times at tt and
1.46 times at ss_cold (the steps at the two ends of tap 1 differ 1.40
times at tt). Single readings also scatter the steps by about 0.2 mV, because each
threshold is the lower edge of the alternation band found by a vote of
two decisions.

Three changes aimed at the step spread were made and are kept:

1. Constant-sum banks in place of single-sided ones (sections 8.7 and
   8.12). The compression with code went, and the step no longer falls
   from code 1 to code 31.
2. Bit drivers that grow with their groups (section 8.8). The carry step
   at code 15 to 16 rose from 0.64 mV to 1.33 mV.
3. A threshold-referenced bias and a replica on each slice's own tap
   (section 2). The tap term fell to 1.02 and the corner term to 1.45.

The corner term of 1.45 and the code term of 1.25 to 1.46 give a spread
of 1.8 to 2.1, against the 1.71 that the limits of 1.17 mV and 2.0 mV
allow. A MOS tail cannot hold its current with 30 mV across it, so the
code term stays while the pair's source sits that low on the 0.74 V tap.
The step rows stay listed with these figures.

8.29 Start-up at a corner crossing
----------------------------------

The crossings (section 6) gave bias_startup 68.1 ns at ff with 1.98 V,
105 C and high resistors and capacitors, against 60 ns. There the
reference current is smallest for the corner's devices, and vdd - pbias
(0.378 V) settled last, with a time constant of about 10 ns, set by the
10 x 10 um MIM on pbias. A 7 x 7 um capacitor gave 40.7 ns at that
crossing and 21.0 ns (tt), 22.0 ns (ss_cold) and 29.7 ns (ff_hot) at the
sign-off corners (``signoff sim ... startup --corner CORNER``, schematic),
against 22.3 ns, 41.4 ns and 47.1 ns with the larger one.
The ripple bench with the smaller plate gave 1.76 mV (ss_cold), 1.85 mV
(tt) and 2.37 mV (ff_hot) at its worst phase, against 1.71 mV, 1.85 mV
and 2.27 mV with the larger one (single runs on the extracted slice).

8.30 Power
----------

In the CI run of commit ea1664e the power bench gave 1.33 mW at tt with
the extracted slice, against 1.2 mW, and 1.11 mW with the schematic slice
in a single run (``signoff sim ... power --corner tt --schematic``). The
drawn wiring adds about 0.2 mW, most of it on the nets that swing every
cycle: clk (15.4 fF), the tail node (16.2 fF), x and y (14.2 fF each) of
each slice. The clock alone charges seven slices and fourteen flops from
the clkbuf_8 at every cycle. The attempts are listed below, each with a
single power run at tt on the extracted slice unless noted.

1. Tail replica of half-width input and current fingers at half the
   current (mirror of two fingers). 1.111 mW to 1.028 mW on the schematic.
   Together with shorter tail and clock wiring in the layout (tail node
   9.4 fF, clk 11.6 fF) it gave 1.227 mW. The replica's level then sat
   near the mirror's limit at ss_cold and took 102 ns to settle, against
   the 60 ns of bias_startup, so the half replica was not kept. A 2 x 2 um
   level capacitor brought that to 46 ns, but the level then moved 5.0 %
   over a cycle at ff_hot against 2.9 % with 5 x 5 um (the last 50 ns of
   the startup bench's 20 ns ramp), and that was not pursued.
2. The decision register's clock gated with CAL through a kit clock gate
   (dlclkp_1), because after calibration only the logic reads it. It
   saves about 26 uW: 1.227 mW to 1.202 mW. Kept.
3. Tail switch fingers of 0.5/0.15 um in place of 0.63/0.15 um, which
   cuts each slice's clock load. With the half replica it gave 1.178 mW,
   and with the full replica 1.261 mW. clock_to_output at ss_cold stayed
   at 2.23 ns, but ripple_shift at ff_hot rose from 2.32 mV to 2.98 mV
   against 3 mV (ripple bench, single runs), so it was not kept.

With the full replica, the decision register's clock gate and the shorter
tail and clock wiring, the power bench gives 1.284 mW at tt (single run).
The constant-sum banks load x and y with 62 units at every code, which is
the largest part of the comparators' switched charge, and the pair's tail
current is what clock_to_output needs at ss_cold. Power stays listed at
1.28 mW.

8.31 Threshold bench over its CPU budget
----------------------------------------

In the CI run of commit 2f1e007 the threshold runs took 11.8 to 15.1
CPU-minutes against 10. Each probe of the operating search held VIN
until the slow input mode had settled to a quarter of the move (three
evaluations at tt, four at ss_cold), after a rest of four or five cycles
on each new tap, so one tap took about 28 cycles.

A probe now overdrives the source for one period, to the level from
which a single-pole mode with the time constant measured in the same run
reaches the probe level by the next falling edge, then holds the probe
level and reads the second evaluation. A scratch run at tt after
calibration (extracted slice, outside CI) read the gates at each
evaluation after moves of -3 mV and +6 mV from tap 3. On channel 7, far
from its threshold, the gate at the read evaluation was within 0.014 mV
and 0.03 mV of its final level. A plain move of -3 mV still left 1.38 mV
at the second evaluation and 0.79 mV at the third, which the old probe
read. On channel 3, at its threshold, the gate was 0.4 mV below its
final level after either move. That is the decision-dependent kick of
section 5, and it is there with either probe. Both searches stop at
0.2 mV and the operating window is +-1.5 mV. A bisection that probes both
ends of its window first took six probes of two evaluations a tap, and
seven where the window had to be widened. The search now probes an end
only when it has run into it (the threshold then lies within 0.2 mV of
that end or outside it), so a tap takes four probes, and five more where
the window is widened by its width. The residual search, seven channels
at once in fresh transients of 18.6 ns with windows of +-2 mV, takes five
transients in place of seven the same way.

After CAL_DONE the logic only holds its outputs, so the operating
thresholds and the residuals are now found in a second deck of the same
macro without the logic: the calibrated words come from sources at the
logic's levels, CAL and the CODE register's enable are sources that the
bench sets for each configuration, and the bench checks that the second
deck draws the same input devices as the first. Scratch runs at ff_hot
(extracted slice, decks written by ``signoff sim``, outside CI) showed
the cost: 100 ns of
the deck with the logic took 2237 time points, 409 of them rejected, and
54.5 s of analysis, about 2.7 s a cycle, against 15.0 s for 50 ns, about
1.5 s a cycle, without it. Loading the kit's models and the netlist costs
about 35 s a deck. Three samples at ff_hot of the bench of commit bb62cdf,
run side by side, took 561 s to 588 s of CPU; the split bench with lazy
ends took 385 s to 423 s in the same conditions. With the three corners'
nine runs side by side on the eight cores the runs took 374 s to 440 s
(about 200 s to 227 s of calibration, 116 s to 128 s of operating
search with the deck's loading and 55 s to 60 s of residuals). In those
runs the threshold error was at most 0.84 mV at tt, 1.22 mV at ss_cold
and 1.59 mV at ff_hot, and the operating threshold minus the calibrated
residual at most 0.69 mV, 1.06 mV and 1.44 mV (extracted slice,
``signoff sim ... threshold --corner CORNER``). The CI run of commit
5f1386e gave the same figures; its nine threshold runs took 300 s to
405 s of CPU, and its whole ``.ci/run`` 26 minutes (README).

With these probes the operating thresholds are still points inside the
alternation band. In scratch runs with a resolution of 0.1 mV several
came out within 0.05 mV of the tap (four of seven in two of the three
samples at ss_cold). The first bisection
probe lands on the tap after a high decision and the later ones arrive
after low decisions, so inside the band the result follows the probe
history.

ngspice's device bypass (``option bypass=1``) was also tried. It cut the
calibration part of a run by about a fifth, and not the operating part.
In a sign-off run of commit 54adc84, with the same circuit as the CI run
of commit 2f1e007, figures that rest on sub-millivolt thresholds moved:
ripple_shift at ff_hot from 2.32 mV to 2.74 mV, raw_offset_sigma from
2.85 mV to 2.78 mV and the slice's largest step at ff_hot from 1.95 mV to
2.05 mV. Bypass keeps a device's last evaluation while its voltages move
by less than the convergence tolerance, which is of the order of those
figures' resolution, so it is not used.

8.32 Reset memory at slow devices, low supply and high temperature
------------------------------------------------------------------

In a run of the whole macro outside CI at ss devices, 1.62 V and 105 C
with typical passives, the comparators held their last decision over a
window of 4 to 6 mV, and the calibrated thresholds of taps 1 and 7
landed up to 4.2 mV from their taps, against the 3 mV of threshold_error
and forced_offset. No sign-off corner had slow devices above -40 C at
low supply, and the forced bench read tap 4 only. The slice's
configuration now has that corner (ss_hot) and the row
forced_offset_end_taps, which calibrates a +30 mV and a -30 mV forced
offset on taps 1 and 7 and enters each threshold from a high and from a
low decision. On the circuit of commit 48aaa89 the row gave 3.80 mV at
ss_hot (tap 7, +30 mV forced, after a low decision), with 5.47 mV
between the thresholds after a high and after a low decision, and the
trim bench stopped there, because a low preset 2 mV below a probe left
a high decision standing (single runs of ``signoff sim
signoff/ravtrimflash_slice.toml BENCH --corner ss_hot``, extracted
slice).

The cause is the reset of X and Y. The node that fell recharges through
its precharge device against its trim-bank load, and through a
1.5/0.35 um lvt device it was still short of the rail when the next
evaluation began, so each decision favoured the last one. Scratch runs of
the extracted slice outside CI, with VIN held 60 mV above and then
60 mV below the tap, read X and Y at the rising clock edge. At ss_hot on
tap 7 at code 0, X - Y was -16.8 mV after a high decision and +16.2 mV
after a low one, and at code +31 on tap 1 the heavy node stood 45.6 mV
below VDD. The difference of X - Y between the two decisions at code +31
was 52.3 mV at ss_hot, 22.4 mV at ss_cold, 7.9 mV at tt and 5.0 mV at
ff_hot, so every corner carried some of this memory, and it grows with
the load on the node.

The same scratch runs with other precharge devices in the extracted
netlist gave the differences in the following table (ss_hot, tap 1,
code +31).

=======================  ======================
X and Y precharge        X - Y difference (mV)
=======================  ======================
lvt 1.5/0.35 um          52.3
lvt 3/0.35 um            1.03
standard 1.5/0.15 um     14.3
standard 2/0.15 um       2.18
standard 2.5/0.15 um     0.34
standard 3/0.15 um       0.05
=======================  ======================

Per um2 of gate, a standard pfet at 0.15 um conducts about three times
as much as a 0.35 um lvt device at this corner, so it shortens the reset
without adding clock load. 2.5/0.15 um is the widest single finger that
fits below the regeneration row's supply rail (2.75 um and 3 um break
the kit's rules there), and it leaves 0.49 mV at ss_cold in the same
runs. Two fingers on a shared drain were not drawn,
because at 0.15 um the kit's generator staggers their gate contacts above
and below the row, where the lower one meets the drain's wire to the
spine. The slice is redrawn with 2.5/0.15 um devices on X and Y
(112.4 x 24.6 um), and the clock gate area of the two devices falls from
1.05 um2 to 0.75 um2.

Single runs on the redrawn, extracted slice (``signoff sim CONFIG BENCH
--corner CORNER``) gave the following figures.

* forced_offset_end_taps: 2.23 mV (tt), 1.33 mV (ss_cold), 2.27 mV
  (ff_hot) and 2.08 mV (ss_hot), all met. The trim bench runs through at
  ss_hot (steps of 1.35 to 1.95 mV, range 44.35 mV).
* latch_memory: 0.75 mV (tt), 0.94 mV (ss_cold) and 0.53 mV (ff_hot),
  met at every corner, against 0.22 mV, 2.47 mV and 1.41 mV in the CI run
  of commit 2f1e007. The figure at tt was probably small before because
  there the reset memory nearly cancelled the kick's memory of the other
  sign.
* clock_to_output: 1.72 ns (tt), 2.06 ns (ss_cold) and 1.74 ns (ff_hot).
  At ss_cold it was 2.22 ns with the old precharge, which left the heavy
  node 21 mV short of the rail at full code.
* power: 1.280 mW at tt, against 1.284 mW before.
* ripple_shift, worst phase: 2.18 mV (tt), 1.57 mV (ss_cold) and
  2.98 mV (ff_hot), against 1.71 mV, 1.38 mV and 2.32 mV in the CI run
  of commit 2f1e007.
* The slice's largest end step at ff_hot: 2.10 mV (tap 7, code 30 to
  31), against 1.95 mV in that run. The step bench's largest step on
  tap 1 rose from 1.77 mV to 2.02 mV at tt and from 2.04 mV to 2.17 mV at
  ff_hot, rows that were already listed (section 8.28).

The CI run of commit 882642d gave the same figures (README).

The ripple figure at ff_hot rose with every precharge strong enough to
close the reset. Scratch runs of the ripple bench at ff_hot and phase 0
(extracted netlist of the redrawn slice with the precharge devices
replaced, outside CI, with the simulator settings of ``signoff sim``)
gave 2.23 mV with the old lvt 1.5/0.35 um devices and 2.70 mV to
2.98 mV with standard 2/0.15 um, standard 2.5/0.15 um, two standard
1.25/0.15 um fingers on a shared drain and lvt 3/0.35 um. With the old
devices the two rippled thresholds at code +31 lay 4.2 mV apart and
the quiet one midway between them; with 2.5/0.15 um they lie 4.5 mV apart
and the quiet one 0.65 mV above their middle. A comparator that favours its
last decision pulls the thresholds read on alternate cycles together,
which is the likely reason why the old figure was lower. The same
replacement with the old devices gave the slice's largest end step at
ff_hot as 2.05 mV, so most of the rise from 1.95 mV comes from the
redrawn wiring, within the scatter of a step reading (about 0.2 mV,
section 8.28), and the row
trim_step_max of the slice's configuration is listed at ff_hot.

