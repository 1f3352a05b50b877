==========================
ravtrimflash design notes
==========================

1. Design
=========

Each comparator is a StrongARM latch with an nfet_01v8_lvt input pair of
8/0.5 um, cross-coupled 2/0.5 um NMOS and PMOS pairs and four 1/0.15 um
precharge devices. Its regeneration nodes X and Y each carry a trim_bank of
31 nfet_01v8 MOSCap units of 0.42/0.35 um in groups of 1, 2, 4, 8 and 16.
A set bit pulls its units' drain and source to VSS, so they are on while
the node is high. A clear bit holds them at VDD. The sign selects the bank,
and the other bank stays at code 0, so both nodes always carry 31 units.

The tail is a 3/0.15 um nfet_01v8 whose gate swings between VSS and vbias.
The tail_bias block sets vbias from a threshold-referenced loop, in which
the current is Vgs(Mref)/Rref and does not follow VDD. Six pfet copies of
that current feed a 0.5/0.15 um replica of the tail, so every tail runs at
six times the replica's current.

Each input reaches its gate through a transmission gate and an input_filter
of about 9.5 kOhm and 0.39 pF. INP takes VIN in operation and the tap in
calibration. INN takes the tap through an identical, always-on switch.

2. Trim step sizing
===================

The step follows the thesis's section 6.2, Vos = 2 dC / (2 Cpq + Cxy) x
Id/gm. The table below is printed by ``scripts/hand_table.tcl`` from
operating points of the schematic at the start of regeneration (X and Y
0.3 V below the rail, both inputs on the tap). Node capacitances are read
at 1 GHz and include every device and wire load on the node. Cxy is given
with both banks at code 0 and with the X bank at code 31. Con and Coff are
one unit with its node 0.3 V below the rail. The two step columns apply the
equation with the measured load of one unit (code 1) and of the mean unit
at full code (code 31). Capacitances are in fF and steps in mV.

.. code-block:: text

   corner     tap   Id uA  Id/gm    Cpq   Cxy 0  Cxy 31    Con   Coff  step 1 step 31
   ss_cold   0.74    35.4  0.064  14.30   28.22   55.01  1.275  0.411   1.936   1.316
   ss_cold   0.86    65.2  0.092  21.79   35.44   62.23  1.275  0.411   2.018   1.507
   tt        0.74    42.2  0.078  13.13   27.70   55.24  1.284  0.396   2.555   1.692
   tt        0.86    61.9  0.094  14.57   28.61   56.15  1.284  0.396   2.888   1.956
   ff_hot    0.74    39.0  0.085  12.08   27.77   55.83  1.292  0.387   2.962   1.923
   ff_hot    0.86    47.3  0.092  12.40   27.97   56.03  1.292  0.387   3.165   2.067

The equation overstates the simulated step by about 1.5 times, because the
imbalance on X and Y acts only in the propagation phase. Its ratios still
show the two causes of spread that remain:

* The on-bank doubles Cxy at full code, so the step falls by about a third
  from code 1 to code 31. The plan asked for under 10 %, which needs the
  node capacitance to be large against the full bank. That costs delay and
  is not done yet.
* Id/gm moves from 0.064 V (ss_cold, 0.74 V) to 0.094 V (tt, 0.86 V). At
  the low tap the tail leaves saturation, so its current depends on the
  tap, not only on the bias.

The step bench measures the step on the schematic at all three corners.
Its figures are in the README, and the rows that miss are in
signoff/pending.

3. Offset budget
================

Each pair's share of the raw offset is computed by hand from the kit's
matching constants in the following table. A pair differs by sqrt(2) times
the constant over sqrt(WL).

=================  ==========  ========  =========  ==============  ===========
Pair               Device      WL (um2)  Pair (mV)  Gain to input   Input (mV)
=================  ==========  ========  =========  ==============  ===========
input pair M1/M2   lvt 8/0.5   4.0       3.86       1               3.86
NMOS pair M3/M4    nfet 2/0.5  1.0       4.75       3 or more       1.58
PMOS pair M5/M6    pfet 2/0.5  1.0       8.28       6 or more       1.38
total                                                               4.4
=================  ==========  ========  =========  ==============  ===========

The total of 4.4 mV is within the plan's 5.0 mV. The offset bench measures
the sigma over 30 fixed-seed samples at typical.

4. Design failures
==================

Each failure met while building the first cut is listed below with its
cause and fix.

4.1 Input filter kick
---------------------

The first input filter (1 kOhm and 53 fF) left an untrimmed offset of
8.4 mV at tt (offset bench, ``signoff sim ... offset --corner tt --samples
0``). The cause is the 1 kOhm VIN source. A 3 fC kick moves a 53 fF gate
node by about 57 mV, and the part of it that returns through VIN differs
from the part that returns through the tap. The filter was raised to about
9.5 kOhm and 0.39 pF, which gave -0.54 mV in the same run. Smaller
capacitors left more (0.2 pF: -0.63 mV, 0.1 pF: -1.04 mV).

4.2 Slow input network
----------------------

With the larger filter, VIN reaches the seven gates with a slow mode of
about 7 ns, against 1.5 ns in the plan. The first macro run at tt read
CODE[0] = 1 at 3 mV below tap 1, because the four-cycle hold after a 163 mV
move had not settled. The holds of the macro bench were lengthened to 6 to
12 cycles, and the threshold bench rests VIN on each tap for six cycles
and reads the third evaluation of every probe. A faster input needs a
smaller kick, not a smaller filter, and stays open.

4.3 Tail bias
-------------

The first tail driver passed vbias through a PMOS alone, whose body effect
left the tail gate short of vbias. A parallel NMOS now passes the high
level. The first bias decoupling was large enough that vbias was still
rising when the sign phase ran. It was cut to 1 pF, and the startup bench
shows vbias within 1 % about 40 ns after a 20 ns supply ramp at tt. At
ss_cold the reference loop lacked headroom with standard-threshold devices,
so the loop devices are lvt. A 0.42/20 um pfet for the start-up pull-up
failed the model's parameter check at ss, and 0.5/8 um is used.

4.4 Latch load memory
---------------------

A 1.5 um pull-up finger on X in the SR latch changed its gate capacitance
by 0.2 fF (6 %) with the stored state at ff and 105 C. The pull-ups are cut
into 0.42 um fingers, and X and Y drive the lower NMOS of each NAND stack,
whose load does not depend on the state.

4.5 Co-simulation bridge
------------------------

ngspice's Icarus bridge hung, or dropped every change, when the Verilog
module had an output port wider than 32 bits. The d_cosim wrapper now cuts
the 73 output bits into ports of at most 18 bits. The instance still has
one input vector and one output vector.

4.6 Bench time step
-------------------

The Tcl benches first ran their transients with a 10 ps step, which also
capped ngspice's internal step. The threshold bench then spent more than
ten minutes on its first tap. Slices now run at 25 ps and the macro-level
benches at 0.1 ns. The untrimmed offset of one slice moved by 0.12 mV
between 10 ps and 0.1 ns.

4.7 Step compression
--------------------

After the carry fix of section 4.8, the step bench at tt (``signoff sim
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

4.8 Carry step
--------------

The first step bench at tt found its smallest step, 0.64 mV, at the code
15 to 16 carry, while the steps at code 30 to 31 were 1.1 to 1.4 mV. All
units are equal, so the carry should not stand out. X couples into the bit
lines through the units' channels while it falls, and an inv_1 holds the
16-unit line no better than the 1-unit line. The bit drivers now grow with
their groups (inv_1, inv_1, inv_2, inv_4, inv_8). In the same bench the
carry step rose to 1.33 mV at tap 1 and 1.46 mV at tap 7, and the smallest
step moved to the end of the range (0.84 mV, code -31 to -30 at tap 1).

4.9 Regeneration delay
----------------------

The delay bench at tt gave 2.18 ns (falling output, code +31) and 2.34 ns
(rising output, code -31) on the schematic at 1 mV overdrive, against
2.3 ns. The full bank doubles the load on X or Y, and the tail runs at
only 40 to 65 uA. Cross-coupled pairs of 3.4/0.3 um in place of 2/0.5 um
gained only 0.07 ns. The row is listed until the slice is resized and
drawn.

4.10 No regeneration at ss_cold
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

4.11 Logic test deck
-------------------

In the co-simulated logic test, a ``>`` inside an ngspice ``let`` was taken
as output redirection, so the count of trim moves after CAL stayed at 0
whatever happened. The comparison is now written with ``gt``.
