cml_buf
=======

``cml_buf`` is a one-level current switch: two npn13G2 with their emitters on a
tail node, an rppd tail resistor to VEE and an rppd load from each collector to
VCC. Y follows A and Y_N follows A_N. VBIAS and VDD only pass through it on the
template's tracks. Its sizes are in ``sizing/cml_buf.tcl`` and in the hand-written
schematics ``cells/cml_buf_l.cdl``, ``_m`` and ``_h``:

.. list-table::
   :header-rows: 1

   * - Version
     - Tail current, tt
     - Emitters (Nx)
     - Load rppd w x l
     - Tail rppd w x l
   * - cml_buf_l
     - 0.3 mA
     - 1
     - 0.5 x 1.56 um
     - 0.5 x 10.24 um
   * - cml_buf_m
     - 0.8 mA
     - 1
     - 1.0 x 1.10 um
     - 1.0 x 7.60 um
   * - cml_buf_h
     - 2.0 mA
     - 3
     - 2.2 x 0.94 um
     - 2.2 x 6.67 um

The sizes follow from a nominal swing of 285 mV at tt. The tail current is
(VCC - VBE) / R_tail with VCC 2.5 V and VBE 0.86 V, and the swing is that
current times R_load, with rppd at 260 ohm a square and 35 ohm um a head. With
a resistor tail both follow VCC - VBE, and the swing moves with supply and
temperature (design review DR-5). The loads and the tail are of one material,
so their ratio holds over process.

Figures at the three corners
----------------------------

The table was written by ``lutrim table`` from the ``spec/values.csv`` of the
``signoff run signoff/cml_central.toml`` that ``make`` ran on 2026-12-22 at
commit feb09a3 (signoff 1.6c, ngspice 45), on the netlists that ``signoff
extract`` wrote from the layouts of that commit. The run of 2026-12-23 on the
tree of commit 22cc1dd, kept as ``tests/fixtures/table/values.csv``, gave the
same ``cml_buf`` figures to the last digit. The ``cml_buf_h`` rows are from the local
run of e7ab42e, made after its loads and tail were widened to 2.2 um (see
Resistor current), which gave the same ``cml_buf_l`` and ``cml_buf_m`` figures
to the last digit. Swing and tail current are taken at each
corner's own supply and temperature, which is 2.5 V and 25 C at tt, 2.375 V
and 125 C at ss (hbt, res and cap wcs) and 2.625 V and 125 C at fh (ff and
bcs). Swing is the smaller of the two outputs, from one operating point in each
input state. The emitter column is the largest current through one emitter over
the corner's nine points of temperature and supply. Delay runs from the 50 %
crossing of the differential input to that of the differential output, for the
slower edge, with an identical buffer driving the cell. It is given at a
fan-out of one identical buffer (FO1) and at the standard load (FO3): the
inputs of three ``cml_buf_m``, whose outputs are left open, and 10 fF from each
output to VEE. fmax is the highest input frequency at which the output still
swings 200 mV peak to peak at FO1. Power is drawn from VCC while the cell
switches at 500 MHz, and area is the LEF's size.

========= ====== ======== ======= ========== ====== ====== ======== ======== ========
cell      corner swing mV tail mA emitter mA FO1 ps FO3 ps fmax GHz power mW area um2
========= ====== ======== ======= ========== ====== ====== ======== ======== ========
cml_buf_l tt     291      0.313   0.346      7.85   25.41  21.1     0.78     299.4
cml_buf_l ss     275      0.273   0.314      10.62  30.77  14.9     0.65     299.4
cml_buf_l fh     328      0.385   0.385      7.11   22.81  27.1     1.01     299.4
cml_buf_m tt     283      0.806   0.890      3.92   9.79   48.2     2.01     308.4
cml_buf_m ss     264      0.700   0.806      5.23   12.22  32.1     1.66     308.4
cml_buf_m fh     319      0.990   0.990      3.63   8.90   60.0     2.59     308.4
cml_buf_h tt     285      2.010   0.740      4.08   5.23   44.7     5.01     471.7
cml_buf_h ss     265      1.750   0.671      5.48   6.76   30.3     4.15     471.7
cml_buf_h fh     321      2.470   0.823      3.75   4.83   56.7     6.47     471.7
========= ====== ======== ======= ========== ====== ====== ======== ======== ========

Choosing a version
------------------

At a fan-out of one the m and h versions are equally fast (3.92 and 4.08 ps
at tt), so ``cml_buf_h`` buys nothing there for 2.5 times the power. The
standard load separates them. ``cml_buf_h`` drives it in 5.23 ps, 1.9 times
faster than ``cml_buf_m`` (9.79 ps) and 4.9 times faster than ``cml_buf_l``
(25.41 ps), because its load resistors are 2.5 times smaller. The figures
suggest the following use:

.. list-table::
   :header-rows: 1

   * - Version
     - Load it suits
     - Reason, at tt
   * - cml_buf_l
     - one gate input on a short wire, on paths far below the maximum clock
     - 0.78 mW, but 7.85 ps at FO1 and 25.41 ps at the standard load
   * - cml_buf_m
     - one or two gate inputs
     - 3.92 ps at FO1 for 2.01 mW; the standard load more than doubles it
   * - cml_buf_h
     - three or more inputs, or a long wire
     - 5.23 ps at the standard load, only 28 % above its own FO1 delay

Emitter current over the sweep
------------------------------

Every version's bench prints the current through one emitter of the
conducting HBT in both input states at each of the 27 points of temperature
and supply of every corner, and the row ``cml_buf_X_emitter`` of
``signoff/cml_central.toml`` holds it to the plan's 1 mA. ``lutrim table``
takes the largest value over all of those points and fails the main job above
1 mA. In the run above the largest is 0.990 mA, in ``cml_buf_m`` at fh,
125 C, 2.625 V, where the tail voltage is highest and the rppd tail lowest.
``cml_buf_h`` shares 2.470 mA among three emitters, 0.823 mA each.

Swing and VCE over the full sweep
---------------------------------

The same run judged the swing and VCE rows over -40, 25 and 125 C and 2.375,
2.5 and 2.625 V at tt, ss and fh (design review DR-5 and DR-6). Swing comes from
operating points and VCE from a short transient that spans one rising and one
falling edge, because the tail node dips while the pair switches. The
``cml_buf_h_swing`` row is from the local run of e7ab42e. That run has no
``hbt_vce_max`` figure, because the VCE decks found no operating point at three
fh points (``signoff/pending``), so the row below is that of the earlier run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
     - Worst at
   * - cml_buf_l_swing
     - 200 to 400 mV
     - 258.4
     - 328.1
     - ss, -40 C, 2.375 V
   * - cml_buf_m_swing
     - 200 to 400 mV
     - 251.6
     - 318.8
     - ss, -40 C, 2.375 V
   * - cml_buf_h_swing
     - 200 to 400 mV
     - 253.1
     - 320.9
     - ss, -40 C, 2.375 V
   * - hbt_vce_max
     - at most 1.6 V
     - 0.842
     - 1.055
     - ss, -40 C, 2.625 V

Cross-checks
------------

``lutrim hand``, run by ``make``, compares the tt figures at 2.5 V and 25 C of
the same run with hand calculations and second simulations. All 39
comparisons held. VBE is taken as 0.86 V and rppd as 260 ohm a square plus
35 ohm um a head.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Allowed
     - Found
   * - tail_ma
     - (VCC - VBE) / R_tail
     - 10 %
     - +0.5 % (m), +4.2 % (l), +0.5 % (h)
   * - swing_mv, each output
     - measured tail current times R_load
     - 10 %
     - -1.2 % (m), -2.2 and -2.3 % (l), -0.7 % (h)
   * - emitter_ma, each state
     - tail current over Nx
     - 5 %
     - 0.0 % (all three)
   * - swing_tran_mv, each output
     - the swing of the operating points, same output
     - 5 %
     - 0.0 to -0.2 % (all three)
   * - power_mw
     - VCC times the tail current
     - 5 %
     - -0.2 % (all three)
   * - delay_ps and delay_fo3_ps
     - the slower of the rising and falling edge
     - 0.1 %
     - 0.0 % (all three)
   * - delay_ps of cml_buf_m (3.92 ps)
     - stage delay of a ring of five (``benches/ring_m.sp``, 3.63 ps)
     - 25 %
     - +7.9 %
   * - delay_fo3_ps of cml_buf_m (9.79 ps)
     - stage delay of a ring of five, each stage at the standard load
       (``benches/ring_m.sp``, 11.02 ps)
     - 25 %
     - -11.2 %
   * - fmax_ghz of cml_buf_m (48.2 GHz, bisection, trapezoid input)
     - 1 GHz scan with a sine input (``benches/fmax_scan_m.sp``, 47 GHz)
     - 10 %
     - +2.6 %
   * - vce_max_v, each HBT
     - VBE
     - 20 %
     - +12 to +14 %

The ring's standard-load stage is slower than the chain's because each ring
stage is driven by an equally loaded stage, so its input edge is slower.

The run of 2026-12-23 on the tree of commit 22cc1dd added ``rppd_ma_per_um``
to the swept bench: the tail current over the narrower of the load and tail
widths, compared with the hand tail current over the same width (10 %). It
was +4.2 % (l), +0.5 % (m) and +0.5 % (h) off, with the same swing, tail and
emitter figures as above.

Resistor current
----------------

The row ``cml_buf_X_rppd_current`` holds the current for each um of rppd
width to the kit PCell's rating of 1.2 mA (rppdG2_ipspec) at every swept
point. ``cml_buf_l`` reaches 0.770 and ``cml_buf_m`` 0.990 mA/um. ``cml_buf_h``
carries up to 2.470 mA at fh, 125 C, 2.625 V, which needs more than 2.06 um of
width. Its loads and tail are therefore 2.2 um wide, and in the local run of
e7ab42e they reach 1.123 mA/um there, 6.5 % under the rating. At 2.0 um the
same point gave 1.235 mA/um.

The lengths keep the resistances of the 2.0 um sizes (142.6 ohm for each load
and 817.9 ohm for the tail). They follow from the PCell's formula, with w and
l in um::

   R = 260 l / (w + 0.006) + 2 * 35 / w

rounded to the kit's 0.005 um grid. The new lengths move each resistance by
less than 0.03 %, by this formula or by the hand formula above, which drops the
width offset. A tail from 2.0 to 2.48 um wide fits a slice one pitch wider,
so ``cml_buf_h`` is 24.96 um wide.

Not measured yet: mismatch. The supply ripple of the divider chain is in the
``cml_div2`` part.

cml_and2
========

``cml_and2`` is a two-level current switch with Y = A & B. The lower pair
(Q3 on B, Q4 on B_N) steers the tail current either into the upper pair
(Q1 on A, Q2 on A_N) or, through Q5, straight to Y. The collectors of Q2 and
Q5 are dotted on Y, so Y is pulled low when A or B is low. A is an upper input
at L1 and B a lower input at L2, one VBE down, which a follower must supply
(``ef_shift`` in the core, or the follower inside a cell).

Q5 is the upper transistor of the paper's eliminated current switch, kept as a
cascode with its base on VCC. Without it Q4's collector would sit on Y, and the
off Q4 would see VCC less the tail node, which is two VBE. A schematic deck of
the m tree gave 1.809 V there at ss, -40 C, 2.625 V, past the 1.6 V limit.
With Q5 the node under Q4's collector stays one VBE below VCC.

The tail is an rppd in series with a chain of equal rsil segments, about 35 %
and 65 % of its resistance, so that it rises with temperature as the tail
voltage VCC - 2 VBE does (design review R3-7). The loads are rppd. Sizes are
in ``sizing/cml_and2.tcl`` and in the hand-written schematics
``cells/cml_and2_l.cdl``, ``_m`` and ``_h``:

.. list-table::
   :header-rows: 1

   * - Version
     - Tail current, tt
     - Emitters (Nx)
     - Load rppd w x l
     - Tail rppd w x l
     - Tail rsil w x l
   * - cml_and2_l
     - 0.3 mA
     - 1
     - 0.5 x 1.60 um
     - 0.5 x 1.54 um
     - 10 x (0.5 x 12.42 um)
   * - cml_and2_m
     - 0.8 mA
     - 2
     - 1.0 x 1.115 um
     - 1.0 x 1.07 um
     - 5 x (0.6 x 10.80 um)
   * - cml_and2_h
     - 2.0 mA
     - 4
     - 2.5 x 1.11 um
     - 2.5 x 1.03 um
     - 5 x (1.5 x 10.52 um)

The load length centres each version's swing on its own swept range, so the
geometric mean of its least and greatest swing over the 81 points is within
1.5 mV of 282.8 mV, the centre of the 200 to 400 mV window (design review R3-2).
Nx is 1, 2 and 4, so that no emitter passes 1 mA anywhere in the sweep, and
every resistor stays within the kit's current rating (rppd 1.2 mA and rsil
2 mA for each um of width) at the largest tail current. All five HBTs lie in
one row, in the order Q1, Q2, Q5, Q3, Q4, with the tail rppd under Q4 and the
rsil chain at the right edge.

Figures at the three corners
----------------------------

The benches take A from a ``cml_buf`` of the same version and B from another
through an emitter follower (an npn13G2 with Nx 1 and an rppd pull-down of
0.5 x 6.1 um, about 0.5 mA at tt), simulated at the run's own models,
temperature and VCC (design review R2-1). The table was written by ``lutrim
table`` from the ``signoff run signoff/cml_central.toml`` of 2026-12-23 on
the tree of commit 22cc1dd, the run kept as ``tests/fixtures/table``. The CI
run of that commit on a clean clone gave the same ``values.csv``. Swing is
the least of both outputs over the three input states that pull Y low. Delay
is the slower edge from the 50 % crossing of the differential input at the
cell's pins to that of its output, from A with B high and from B with A high,
at a fan-out of one identical cell (FO1) and at the standard load (FO3). fmax
is taken on B, the slower input, as the highest frequency at which the output
still swings 200 mV at FO1. Power is drawn from VCC.

========== ====== ======== ======= ========== ======== ======== ======== ======== ======== ======== ========
cell       corner swing mV tail mA emitter mA A fo1 ps B fo1 ps A fo3 ps B fo3 ps fmax GHz power mW area um2
========== ====== ======== ======= ========== ======== ======== ======== ======== ======== ======== ========
cml_and2_l tt     283      0.299   0.350      8.68     17.41    25.93    36.62    14.1     0.74     816.5
cml_and2_l ss     239      0.233   0.310      11.89    23.29    32.19    46.06    8.5      0.55     816.5
cml_and2_l fh     332      0.382   0.398      7.73     14.93    23.01    31.92    19.1     1.00     816.5
cml_and2_m tt     282      0.795   0.465      6.25     11.72    10.49    17.23    19.8     1.98     934.4
cml_and2_m ss     236      0.622   0.414      8.41     16.57    13.65    22.20    11.4     1.47     934.4
cml_and2_m fh     331      1.017   0.528      5.68     10.45    9.57     15.06    26.5     2.66     934.4
cml_and2_h tt     283      1.991   0.584      5.15     10.02    5.73     10.70    25.2     4.96     1369.9
cml_and2_h ss     236      1.552   0.519      6.95     14.15    7.66     14.99    13.8     3.67     1369.9
cml_and2_h fh     332      2.547   0.663      4.72     8.89     5.32     9.55     33.2     6.67     1369.9
========== ====== ======== ======= ========== ======== ======== ======== ======== ======== ======== ========

The lower input is about twice as slow as the upper one in every version,
because its edge must move the common emitter node of the upper pair or of
Q5 before the output follows. Signals that arrive late should therefore go
to A. As with ``cml_buf``, the standard load separates the drives:
``cml_and2_h`` drives it from A in 5.73 ps against 10.49 ps for ``cml_and2_m``.

Swing, emitter current and VCE over the sweep
---------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
     - Worst at
   * - cml_and2_l_swing
     - 200 to 400 mV
     - 229.2
     - 347.1
     - ss, -40 C, 2.375 V and fh, -40 C, 2.625 V
   * - cml_and2_m_swing
     - 200 to 400 mV
     - 227.8
     - 347.8
     - the same points
   * - cml_and2_h_swing
     - 200 to 400 mV
     - 228.4
     - 350.1
     - the same points
   * - cml_and2_X_rppd_current
     - at most 1.2 mA/um
     - 0.445 (l)
     - 1.060 (h)
     - fh, -40 C, 2.625 V
   * - cml_and2_X_rsil_current
     - at most 2 mA/um
     - 0.445 (l)
     - 1.767 (h)
     - fh, -40 C, 2.625 V
   * - cml_and2_X_emitter
     - at most 1 mA
     - 0.222 (l)
     - 0.663 (h)
     - fh, -40 C, 2.625 V
   * - hbt_vce_max, cml_and2 HBTs
     - at most 1.6 V
     - 0.692
     - 1.354 (Q4 of cml_and2_m)
     - fh, -40 C, 2.625 V

With the compensated tail the swing spans a ratio of 1.51 to 1.53 over the
sweep, and the largest tail current sits at -40 C on the fh corner, not at
125 C as in ``cml_buf``. The largest VCE is that of Q4, 1.35 V in all three
versions, just after B falls. The node under Q5, which only leakage holds
while Q4 is off, is still high when Q4 starts to conduct. The VCE bench holds
each ``cml_and2`` in each input state by an operating point as well as
switching it, because such a node drifts far slower than a transient run.

OR, NAND and NOR
----------------

No separate cell is drawn for the other functions. ``benches/cml_and2_duality.sp``
wires four ``cml_and2_m`` with the true and complement wires exchanged and
holds each of the four input states by an operating point:

.. list-table::
   :header-rows: 1

   * - Function
     - A pair at pins A, A_N
     - B pair at pins B, B_N
     - Output Y, Y_N taken from
   * - A & B
     - A, A_N
     - B, B_N
     - Y, Y_N
   * - A | B
     - A_N, A
     - B_N, B
     - Y_N, Y
   * - NAND
     - A, A_N
     - B, B_N
     - Y_N, Y
   * - NOR
     - A_N, A
     - B_N, B
     - Y, Y_N

An output counts as right when its differential voltage has the expected sign
and at least 200 mV. The row ``cml_and2_duality`` holds the number of wrong
outputs over the sixteen at zero, and it is zero at tt, ss and fh in the run
above. Every output stands at 283 mV at tt, 237 mV at ss and 331 mV at fh.

Cross-checks of cml_and2
------------------------

``lutrim hand`` compares the tt figures of the same run with hand
calculations and second simulations. All 63 comparisons of ``cml_and2`` held.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Allowed
     - Found
   * - tail_ma
     - (VCC - VBE of the follower - VBE of the lower pair) / R_tail, each VBE
       from 0.86 V at 0.8 mA and 25.7 mV for each factor e of its own current,
       rsil at 7 ohm a square plus 4.5 ohm um a head
     - 10 %
     - +4.5 % (l), +3.3 % (m), +1.6 % (h)
   * - swing_mv, six values
     - measured tail current times R_load
     - 10 %
     - -0.6 to -2.4 %
   * - emitter_ma, four states
     - tail current over Nx
     - 5 %
     - 0.0 %
   * - rppd_ma_per_um and rsil_ma_per_um
     - the hand tail current over the narrower rppd width, and over the rsil
       width
     - 10 %
     - +1.6 to +4.5 %
   * - power_mw
     - VCC times the tail current
     - 5 %
     - -0.2 to -0.3 %
   * - the four delays
     - the slower of the rising and falling edge
     - 0.1 %
     - 0.0 %
   * - delay_upper_ps of cml_and2_m (6.25 ps)
     - stage delay of a ring of five through A (``benches/ring_and2_m.sp``,
       6.06 ps)
     - 25 %
     - +3.1 %
   * - delay_lower_ps of cml_and2_m with its follower (11.72 + 1.11 ps)
     - stage delay of a ring of five through a follower and B, each stage
       also driving one more A input (13.22 ps)
     - 25 %
     - -3.0 %
   * - fmax_ghz of cml_and2_m (19.8 GHz)
     - 1 GHz scan with a sine input on B (``benches/fmax_scan_and2_m.sp``,
       19 GHz)
     - 10 %
     - +4.0 %
   * - vce_max_v, Q1 and Q2 of each version
     - VBE
     - 20 %
     - -3.6 to +11.9 %

VCE of Q3, Q4 and Q5 is not compared by hand, because it is set by nodes that
only leakage holds while they are idle.


cml_latch
=========

``cml_latch`` is a two-level current switch that is open while CK is high.
The clock pair (Q5 on CK, Q6 on CK_N) steers the tail current either into the
data pair (Q1 on D, Q2 on D_N) or into the hold pair (Q3, Q4). The data pair
and the hold pair share the loads, Q1 and Q3 on Q_N and Q2 and Q4 on Q. Each
hold transistor takes its base from the other output (Q3 from Q, Q4 from Q_N),
so the pair keeps the last level while CK is low. D is an upper input at L1
and CK a lower input at L2. Both lower collectors lead to an upper pair, so no
cascode is needed.

The tree, loads and tail are those of ``cml_and2`` of the same version, with
the cascode replaced by the hold pair. Sizes are in ``sizing/cml_latch.tcl``
and in the hand-written schematics ``cells/cml_latch_l.cdl``, ``_m`` and
``_h``. The six HBTs lie in one row (Q1, Q2, Q3, Q4, Q5, Q6), with the tail
rppd under Q6 and the rsil chain at the right edge. The slice is drawn by the
shared procedure ``slice::latch``, which ``cml_div2`` also uses.

cml_div2
========

``cml_div2`` is a master and a slave ``cml_latch`` tree of the same version in
a loop, with Q toggling on each rising CK. The master is open while CK is low
and takes the slave's Q_N on its data pair, and the slave is open while CK is
high and takes the master's outputs (nets M and M_N). CK is an L1 input. The
cell's own clock follower pair (XQF1, XQF2, each an npn13G2 with an rppd
pull-down to VEE) moves it to L2 for both clock pairs. The followers carry
about 0.25, 0.5 and 1.0 mA at tt in l, m and h, on Nx 1, 1 and 2, and each
pull-down is at least 1 um wide for every 1.2 mA it carries at fh (design
review R5-2):

.. list-table::
   :header-rows: 1

   * - Version
     - Latch trees
     - Follower Nx
     - Pull-down rppd w x l
   * - cml_div2_l
     - two of ``cml_latch_l``
     - 1
     - 0.5 x 12.4 um
   * - cml_div2_m
     - two of ``cml_latch_m``
     - 1
     - 0.6 x 7.35 um
   * - cml_div2_h
     - two of ``cml_latch_h``
     - 2
     - 1.2 x 7.34 um

The cell is one flat layout of three abutted slices: the followers, the master
and the slave, each with its own VCC and VEE strap. CKL, CKL_N, M, M_N and the
feedback of Q and Q_N leave the slices on via stacks. CKL and CKL_N run on
Metal3, 3 um apart, and Q_N, M, Q and M_N each on a Metal5 track of its own
over the Metal4 straps, so that no two complementary nets run side by side.
Each track spans only its own ends. In the first drawing all six ran side by
side on Metal3 at a 0.70 um pitch, with 10 to 15 fF between complementary
nets, and ``cml_div2_m`` was 35.1 ps from CK to Q and toggled to 21 GHz. The
present routing has at most 2.3 fF between any two signal nets of
``cml_div2_m`` (4.8 fF in ``cml_div2_h``, of which 4.1 fF lies inside each
latch slice). The divider has no reset and powers up in either state. Its entry in
``signoff/cml_central.toml`` states the power-up nets that the logic check
starts from (Q low, the master open to Q_N), and its Verilog model starts
there.

Figures of cml_latch and cml_div2
---------------------------------

The tables were written by ``lutrim table`` from the ``spec/values.csv`` of the
``make test`` of the CI run of commit 5abc8c3 on a clean clone, kept as
``tests/fixtures/table``, but for the three self entries at ss, withdrawn as
said below. The swept benches reach every held state by a DC sweep from an open
state (the comments of ``benches/cml_latch.sp`` and ``benches/cml_div2.sp``), so
swing is the least of both outputs over every open and held state. The latch's
clock comes through an emitter follower (npn13G2 Nx 1, rppd 0.5 x 6.1 um), as
the lower input of ``cml_and2`` does. Its delay runs from the 50 % crossing of
the differential clock at the clock pair to that of Q, for the slower edge of Q,
at a fan-out of one identical latch's data pair and at the standard load. The
divider's delay runs from a rising CK at its pins to Q, with an identical
divider as its fan-out of one. Toggle is the highest input frequency, in eight
halvings between 4 and 128 GHz, at which the divider still gives exactly half as
many output edges as clock edges over 12 clock periods after it settles, with
200 mV of swing. Self is the frequency at which the loop oscillates with both
clock inputs held at the middle of the L1 swing, over its output's rising
crossings from 1 to 3 ns of the run. The divider's tail is the whole cell's
current, both trees and both followers, and its power is drawn while it divides
a 1.25 GHz input.

The divider is characterised with the 20 ps clock edges of its benches, from
1.25 GHz up. A slower clock crossing leaves both latches half open, where the
loop oscillates by itself, so a slow sine clock is not divided. With a sine of
300 mV peak to peak at L1 levels through ``cml_buf`` of the same version, and an
identical divider as load, every version divides 1 GHz at tt, ss and fh. At
0.2 GHz ``cml_div2_l`` divides at all three, but ``cml_div2_m`` and
``cml_div2_h`` only at tt. At 0.05 GHz no version divides at tt, and
``cml_div2_l`` at no corner. These runs are signoff's ``cml_div2_fmax`` decks of
the CI-script run of commit 74818c0 with sine clock sources, counting Q's rising
crossings over the last six of eight clock periods; they are not part of CI.

At tt and fh the free-running loop has settled before 1 ns. At ss it runs faster
at first and settles within 1 % only after 1.6 (h), 2.1 (m) and 3.1 ns (l), so
the ss entries of self are withdrawn (a dash): not settled within the 3 ns run.
Run on to 10 ns (signoff's ss decks of ``cml_div2_timing`` from the same
CI-script run, outside CI), the loop settles at 4.52 GHz (l), 6.90 GHz (m) and
8.75 GHz (h).

=========== ====== ======== ======= ========== ====== ====== ======== ========
cell        corner swing mV tail mA emitter mA fo1 ps fo3 ps power mW area um2
=========== ====== ======== ======= ========== ====== ====== ======== ========
cml_latch_l tt     283      0.299   0.350      25.10  43.97  0.74     952.6
cml_latch_l ss     239      0.233   0.310      34.01  55.77  0.55     952.6
cml_latch_l fh     332      0.382   0.398      22.46  39.07  1.00     952.6
cml_latch_m tt     282      0.795   0.465      17.28  22.82  1.98     1106.8
cml_latch_m ss     236      0.622   0.414      23.62  30.00  1.47     1106.8
cml_latch_m fh     331      1.017   0.528      15.50  20.39  2.66     1106.8
cml_latch_h tt     283      1.991   0.584      14.23  15.11  4.95     1605.7
cml_latch_h ss     236      1.552   0.519      19.66  20.70  3.66     1605.7
cml_latch_h fh     332      2.547   0.663      12.85  13.67  6.65     1605.7
=========== ====== ======== ======= ========== ====== ====== ======== ========

========== ====== ======== ======= ========== ====== ====== ========== ======== ======== ========
cell       corner swing mV tail mA emitter mA fo1 ps fo3 ps toggle GHz self GHz power mW area um2
========== ====== ======== ======= ========== ====== ====== ========== ======== ======== ========
cml_div2_l tt     291      1.092   0.359      38.58  58.24  17.0       6.2      2.73     2231.7
cml_div2_l ss     246      0.901   0.319      50.47  72.93  10.7       \-       2.14     2231.7
cml_div2_l fh     341      1.372   0.407      33.55  50.98  20.9       6.9      3.60     2231.7
cml_div2_m tt     282      2.526   0.569      25.60  32.40  27.7       9.7      6.30     2540.2
cml_div2_m ss     234      2.063   0.518      34.02  42.07  16.8       \-       4.89     2540.2
cml_div2_m fh     330      3.185   0.630      22.08  28.17  33.1       10.8     8.35     2540.2
cml_div2_h tt     283      5.840   0.584      20.99  23.18  34.4       12.4     14.56    3628.8
cml_div2_h ss     234      4.734   0.519      28.01  30.70  20.9       \-       11.22    3628.8
cml_div2_h fh     332      7.381   0.663      18.16  20.13  41.1       13.8     19.33    3628.8
========== ====== ======== ======= ========== ====== ====== ========== ======== ======== ========

The latch's swing, emitter and resistor currents over the sweep follow
``cml_and2``'s within 0.3 mV and 0.001 mA, because the tree and tail are the
same: 227.8 to 349.9 mV, at most 0.663 mA an emitter, 1.060 mA/um of rppd and
1.767 mA/um of rsil, all at fh, -40 C, 2.625 V. The divider spans 227.5 to
355.0 mV, and its followers' pull-downs carry at most 0.814 (l), 1.055 (m) and
1.061 (h) mA/um, inside the kit's rating of 1.2. ``cml_div2_h`` draws at most
7.458 mA, 2.49 mA a strap pair. The largest VCE over all central cells and the
27 points is 1.354 V, still Q4 of ``cml_and2``.

The divider toggles at 2.7 to 3.1 times its self-oscillation frequency at tt
and fh. Its delay is 1.4 to 1.5 times that of its latch with a follower
in front, because the slave's Q also drives the master's data pair and the
tracks between the two latch slices, which ``signoff/pending`` lists as an
open cross-check.

Cross-checks of cml_latch and cml_div2
--------------------------------------

``lutrim hand`` compares the tt figures of the same run with these checks, in
104 comparisons for the two families and the chain and 42 of their VCE:

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Allowed
   * - tail_ma, swing_mv, emitter_ma, rppd and rsil current of ``cml_latch``
     - the ``cml_and2`` hand formulas, the clock pair taking the lower pair's
       place
     - as for ``cml_and2``
   * - tail_ma of ``cml_div2``
     - two trees, each (VCC - VBE of its follower - VBE of its clock pair) /
       R_tail, and both followers, (VCC - VBE) and (VCC - 285 mV - VBE) over
       the pull-down
     - 10 %
   * - swing, emitter and resistor currents of ``cml_div2``
     - that tree current times R_load, over Nx, over each width, and the high
       follower's current over its Nx and width
     - 10 %
   * - power_mw and the delays of both families
     - VCC times the static tail current, and the slower of the rising and
       falling edge of Q
     - 5 % and 0.1 %
   * - delay_ps of ``cml_div2_m`` (25.6 ps)
     - delay_ps of ``cml_latch_m`` and the follower delay of the ``cml_and2_m``
       bench (17.3 + 1.1 ps)
     - 25 %, off by +39 % and listed in ``signoff/pending``
   * - toggle_ghz of ``cml_div2_m`` (27.7 GHz)
     - a 1 GHz scan with a sine input (``benches/toggle_scan_div2_m.sp``,
       27 GHz)
     - 10 %
   * - self_ghz of ``cml_div2_m`` (9.72 GHz)
     - two ``cml_latch_m`` in the same loop with their clock pairs at
       mid-swing (``benches/ring_latch_m.sp``, 10.76 GHz)
     - 10 %
   * - vce_max_v of the data and hold pairs, and of the clock followers
     - VBE, and VBE plus the 285 mV swing
     - 20 %

The fault ``latch_feedback_crossed`` (``tests/faults/latch_feedback_crossed.patch``)
gives each hold-pair HBT its base from its own collector in the layout and the
schematic of ``cml_latch_m``. LVS still matches, and signoff's logic check of
``cml_latch_m`` fails on it in the run above.


tspc_dff_1
==========

``tspc_dff_1`` is a rising-edge D flip-flop in true single-phase clock logic,
drawn as a row cell on the kit's CoreSite with VDD and VSS rails on Metal1 as the
kit's own cells draw them. CLK passes through two inverters (``ckb``, ``ck``), so
that a slow clock edge never opens the p and n stages at the same time. Node
``X`` follows the inverse of D while ``ck`` is low, ``Y`` is precharged high while
``ck`` is low and evaluates on its rising edge, and ``QB`` takes the inverse of
``Y`` while ``ck`` is high. An inverter drives Q, so the output is static. A weak
pMOS (``MP8``, 0.15/0.13 um) holds ``Y`` high while ``QB`` is low, because with the
clock stopped high and D high ``Y`` would otherwise settle between the rails and
draw current through the third stage.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - clock, rising edge
   * - D
     - input
     - data
   * - Q
     - output
     - D at the last rising edge of CLK

The transistors come from the kit's generators, with sizes in
``sizing/tspc_dff.tcl`` and the hand-written schematic ``cells/tspc_dff_1.cdl``.

Characterisation
----------------

``bin/lutrim char all`` simulates the netlist that ``signoff extract`` writes, in
five ngspice sessions for each corner run side by side (the tables, leakage and
pulse widths in one, the setup and hold searches of each D slew in one each), and writes
``lib/lutrim_tspc_typ_1p20V_25C.lib`` (tt, 1.2 V, 25 C) and
``lib/lutrim_tspc_slow_1p08V_125C.lib`` (ss, 1.08 V, 125 C). Inputs are straight
ramps from rail to rail. Delays are taken at 50 % of VDD and slews between 20 and
80 %, as in the kit's Liberty, and the tables use the kit's own flip-flop grid:
seven clock slews from 18.6 ps to 2.51 ns by seven loads from 1 fF to 300 fF,
and four by four slews for setup and hold.

Setup and hold come from a search that halves the offset between the D and CLK
edges twelve times between -1.5 and 1.5 ns. Hold is first searched seven times
between 30 ps below and 50 ps above minus the setup of the same edge, and over the
whole span only where that narrow one does not hold the change. A try works when Q, 1 ns after the
later edge has ended, lies within 10 % of VDD of the value wanted. Hold starts
from the opposite stored value, because a Q that must change needs the longer
hold.

The least pulse widths of CLK, high and low, are searched the same way: twelve
halvings of the width between its 50 % crossings, from 1 ps to 2001 ps above the
clock ramp, with the same judge. A high pulse follows a D edge by 1 ns and must
take the new D into Q. A low pulse follows a D edge that came 1 ns into the high
phase and must let the next rising edge take it. Each is the larger of the two D
values, and the Liberty holds them as the kit does, a ``min_pulse_width`` timing
group on CLK whose rise constraint is the high phase and whose fall constraint the
low phase. A pulse is never narrower than its own ramp, so where the cell works 1 ps
above the ramp, that is the figure; at the three slower clock slews it is so at
both corners, as in the kit's own tables.

Energies are drawn from VDD, less leakage and the load's C V^2 where VDD charges
it. The leakage of a window is the supply power of its last 0.1 ns, so each window
must end after Q has settled: a delay run gives Q 1 ns plus 60 ns per pF of load
after the clock edge's end. With 12 ns per pF, the slow Liberty had a rise energy
of -32.7 fJ at 300 fF, because Q was still 21 mV short of VDD when the leakage was
taken. ``lutrim char`` fails on a negative energy, on a window whose supply power
still moved over its last 0.2 ns by more than 1 % of the energy (scaled to the
window's length, above a floor of 0.01 fJ), and on an output edge whose energy at
300 fF is not within a factor of 1.5 of that at 1 fF. Before any simulation,
every deck is read as ngspice would run it with an ideal flip-flop in place of the
cell (``lutrim deck``): each delay must trigger on the CLK edge that moves the Q
edge it targets, and each run and energy window must last 0.5 ns plus 30 ns per pF
past its last edge, half of what the delay runs give. Leakage is the supply power at the DC operating point of each state
of CLK, D and Q, which is where a stopped clock leaves the cell. In four of the
eight states that point does not hold Q (Q = 1 with the clock low, and Q unlike D
with the clock high), and the Liberty marks them.

The Verilog model ``cells/tspc_dff_1.v`` is written from the typical tables. Its
clock-to-Q delays are taken at a clock slew of 96.6 ps and 23.4 fF, and its setup
and hold at the fastest slews, each the larger of the two D edges.

Figures
-------

From ``bin/lutrim char all`` at commit 05e9cd4, run by ``make kit`` on
2026-12-23 (8 cores). The CI run of commit 20dea65 printed the same rows. FO1 is the slower clock-to-Q edge at a clock slew of 96.6 ps with the D pin of another
``tspc_dff_1`` as load, and the next column the same at 23.4 fF. Setup and hold
are the larger of the two D edges at the fastest slews, and the pulse widths
those of CLK at its fastest slew. Toggle is the energy of
one clock period in which Q changes, idle that of a period in which it does not,
both at 1 fF. Leakage is the least and greatest of the eight states. The kit's
``sg13g2_dfrbp_1`` (with reset and Q_N) is 13.92 by 3.78 um in its LEF, so
``tspc_dff_1`` takes about half its area. Both cells are compared after
extraction, on one testbench, in *tspc_dff_1 against the kit's sg13g2_dfrbp_1*.

========== ====== ======== ====== ========== ======== ======= ============= ============ ========= ======= =========== ===========
cell       corner area um2 FO1 ps 23.4 fF ps setup ps hold ps pulse high ps pulse low ps toggle fJ idle fJ leak min nW leak max nW
========== ====== ======== ====== ========== ======== ======= ============= ============ ========= ======= =========== ===========
tspc_dff_1 tt     27.22    208    261        -10      98      78            72           29.0      22.0    0.23        6.32
tspc_dff_1 ss     27.22    310    399        -15      153     129           117          23.2      17.7    1.20        1.80
========== ====== ======== ====== ========== ======== ======= ============= ============ ========= ======= =========== ===========

The least pulse widths of CLK at each clock slew of the Liberty, from the same
run, in ps between the 50 % crossings. Above the fastest slew each is the clock
ramp (the slew over 0.6) plus 1 ps, the narrowest pulse searched, at which the
cell already works. Both phases are set by the rising D value, the one that makes Q
take a 1, at both corners.

.. list-table::
   :header-rows: 1

   * - CLK slew
     - high, tt
     - low, tt
     - high, ss
     - low, ss
   * - 18.6 ps
     - 77.9
     - 72.0
     - 129.2
     - 117.5
   * - 516 ps
     - 861.6
     - 861.6
     - 861.6
     - 861.6
   * - 1263 ps
     - 2106
     - 2106
     - 2106
     - 2106
   * - 2507 ps
     - 4180
     - 4180
     - 4180
     - 4180

signoff's arcs check re-simulates the pulse widths at the fastest slew. In the CI
run of commit 20dea65 the cell worked at 83.0 and 77.1 ps (high and low) at tt and
at 137.2 and 125.5 ps at ss, and was disturbed at 54.5 and 50.4 ps and at 90.4 and
82.2 ps, 30 % short of each figure. The same search on the kit's ``sg13g2_dfrbp_1`` is compared with the kit's
own tables in *tspc_dff_1 against the kit's sg13g2_dfrbp_1*.

The slow table's rise energy at 300 fF is 12.75 fJ against 12.32 fJ at 1 fF at the
fastest clock slew, and 14.12 against 13.66 fJ at the slowest, 3.5 and 3.4 % above.
Before the change it fell to -32.7 fJ at 300 fF.

The lowest clock frequency at which the cell still holds both stored values for
both D levels, on the fh corner (ff, 1.32 V, 125 C) of ``signoff/tspc.toml``, is
1.72 MHz (``benches/tspc_fmin.sp``, a stretch row). The bench stores each value,
moves D to either level 0.5 ns later and runs one clock period of equal high and
low phases. Q must keep the stored value until the next rising edge and then take
D. Leakage of the nodes that float in each phase sets the figure, so a clock
stopped for longer than half such a period loses the stored value.
``signoff sim signoff/tspc.toml tspc_fmin`` at the same commit gives 5.1 kHz at
tt and 45.8 kHz at ss.

Second simulations
------------------

``lutrim char`` runs a second simulation at tt that shares no source, window or
time step with the tables: a free-running clock with a period of 6 ns and D
toggling every period. Its figures must lie within the stated share of the tables, or the
command fails.

.. list-table::
   :header-rows: 1

   * - Figure
     - Tables
     - Second simulation
     - Allowed
     - Off
   * - clock-to-Q rise, 96.6 ps, 300 fF
     - 1023 ps
     - 1023 ps
     - 3 %
     - 0.0 %
   * - clock-to-Q fall, 96.6 ps, 300 fF
     - 866 ps
     - 866 ps
     - 3 %
     - 0.0 %
   * - CLK capacitance, charge over four swings
     - 2.535 fF
     - 2.540 fF
     - 10 %
     - +0.2 %
   * - D capacitance, charge over two swings
     - 2.616 fF
     - 2.633 fF
     - 10 %
     - +0.7 %
   * - energy of two periods at 1 fF, sum of the six events and the load's C V^2
     - 65.4 fJ
     - 66.2 fJ
     - 10 %
     - +1.1 %

At 300 fF the rising edge is 18 % slower than the falling one, so a swap of
the two edges lies far outside 3 %.

``lutrim hand`` compares the lowest clock frequency with the hold time of the
floating node in one long run with the clock stopped, converted as one over
twice the hold time (20 %): 1.723 MHz against 1.684 MHz, +2.3 %.

signoff's arcs check simulates the same netlist again at one grid point of each
table, the pin capacitances, the energies, three leakage states and each setup
and hold, and passed every item of ``tspc_dff_1`` at tt and ss in the same run.

tspc_div2_1
===========

``tspc_div2_1`` is a toggle cell on the kit's CoreSite: the three TSPC stages of
``tspc_dff_1`` with the third-stage node ``QB`` fed back as the first stage's
data, and a static inverter on Q. Q changes on every rising edge of CLK, so it
divides CLK by two. The cell has no clock buffer, so a slow clock edge holds the
first and third stages on together. Past a certain slew the state then flips on
the falling edge too and the cell divides by one, first at the fast corner at
125 C, so its Liberty bounds CLK's ``max_transition`` (see Characterisation). It
has no reset and powers up in either state. The layout is ``tspc_dff_1``'s
without the four clock-buffer devices, 13 sites (6.24 um) wide, with ``QB``
taken back to the first stage on Metal2. The third stage's nMOS are 0.74 um wide
against 0.42 um in ``tspc_dff_1`` and the output inverter is 0.42 and 0.64 um,
because on the first extracted drawing the third stage limited the toggle rate
(5 GHz at tt and 3 GHz at ss with the kit inverter below, against 6 and 4 GHz
now).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - clock, rising edge
   * - Q
     - output
     - toggles on every rising edge of CLK

Sizes are in ``sizing/tspc_div2.tcl`` and the hand-written schematic
``cells/tspc_div2_1.cdl``. signoff's logic check starts it from Q low and ``QB``
high (``start`` in ``signoff/tspc.toml``), and the Verilog model starts from the
same state.

With CLK stopped high and Q low, node ``X`` floats low while the first stage's
pMOS stack charges its middle node, so ``X`` leaks up until ``MN4`` draws current
from ``Y`` against the keeper. The cell then draws about 51 uW at tt and 22 uW at
ss from VDD, which the Liberty states as the leakage of the CLK-high states. A weak
nMOS from ``X`` to VSS gated by CLK would hold ``X`` low in that phase. It is not
drawn yet and the row ``lutrim:cells:tspc_div2_1_stopped_clock`` stands in
``signoff/pending``.

Characterisation
----------------

``lutrim char`` treats it as a flip-flop whose next state is its own inverse
(``next_state : "IQN"``), with the ``tspc_dff_1`` grids, thresholds and ramps,
in one ngspice session a corner. It has CLK-to-Q delay, slew and energy tables,
both CLK pulse widths, four leakage states and no setup or hold. The delay
tables are the first and second toggle from the power-up state (Q low, QB high),
as signoff's arcs check simulates them: at tt, 174 ps of slew and 1 fF its
131.9 ps is the first rising toggle (132.0 ps), not a later one (134.5 ps). In
steady toggling the rising edge at the fastest slew and lightest load is later,
by about the tables' 5 % tolerance: 75.1 ps on the third rising edge of CLK
against the table's 71.8 ps at tt. The falling edge moves by under 0.2 ps. These
figures are from lutrim char's tt deck of the CI-script run of commit 74818c0,
run on to four rising edges outside CI, and from signoff's arcs check in the
same run. At each clock slew of the grid the cell must toggle once on each of
four rising edges from Q low, at nine conditions: tt at 1.2 V, ss at 1.08 V and
ff at 1.32 V, each at -40, 25 and 125 C. The tables of both libraries end at the
last slew at which it toggles at all nine, and that slew is CLK's
``max_transition``, 0.3294 ns in both. The fast corner at 125 C sets it, as the
table below shows (``lutrim char all`` in the CI-script run of commit da6b1ee).

.. list-table::
   :header-rows: 1

   * - Condition
     - Last slew that toggles
     - First slew that does not
   * - ff, 1.32 V, 125 C
     - 0.3294 ns
     - 0.6408 ns
   * - ff, 1.32 V, -40 and 25 C; tt, 1.2 V, 125 C
     - 0.6408 ns
     - 1.263 ns
   * - tt, 1.2 V, 25 C
     - 1.263 ns
     - 2.5074 ns
   * - tt, 1.2 V, -40 C; ss, 1.08 V, every temperature
     - 2.5074 ns
     - none

``benches/tspc_slew.sp`` holds the bound. Run by ``bin/lutrim slew`` on
signoff's netlist at tt, ss and fh, each at -40, 25 and 125 C, it drives CLK
straight from a source with rail-to-rail ramps at the larger CLK
``max_transition`` of the two Liberty files, 1 ns at each rail, and 5 fF on Q. It
counts Q's crossings as the toggle testbench below does, and the row
``tspc_div2_1_divides_slow_clock`` allows none missing or extra at any of the nine
points. Each run also clocks the cell at the next slew of the grid (0.6408 ns),
and ``lutrim hand`` checks at ff, 1.32 V, 125 C that the cell divides at
``max_transition`` and not at that next slew, so that a bound half or twice as
large as the grid's last working slew there is caught.

Toggle testbench
----------------

``benches/tspc_toggle.sp`` runs on signoff's netlist at tt, ss and fh. An ideal
source with 15 ps edges drives CLK through the kit's ``sg13g2_inv_1``, because the
toggle rate depends on the clock edge, and Q drives 5 fF. A run divides by two
when, over 16 clock periods after 9, Q rises through 90 % of VDD and falls through
10 % of VDD once for every two clock periods. The design frequency (5 GHz at tt and
3 GHz at ss) is a binding row, 1.2 times it a stretch row. The toggle rate is a
bisection between 2 and 14 GHz in nine steps, and the lowest clock frequency a
log bisection of the period between 1 ns and 100 us in 14 steps, on a second
instance clocked by an ideal source. The energy is drawn from the cell's own
supply over 16 periods at 1 GHz.

Figures
-------

From the CI run of commit d3355dc. FO1 is the slower clock-to-Q edge at a
clock slew of 96.6 ps with the D pin of a ``tspc_dff_1`` as load, the next column
the same at 23.4 fF, and the pulse widths are those of CLK at its fastest slew, as
for ``tspc_dff_1``. Toggle energy is that of one clock period at 1 fF. The
toggle rate, the result at the design frequency and the energy at 1 GHz come from
``benches/tspc_toggle.sp``, the lowest clock frequency from the same bench at fh.

=========== ====== ======== ====== ========== ============= ============ ========= =========== ===========
cell        corner area um2 FO1 ps 23.4 fF ps pulse high ps pulse low ps toggle fJ leak min nW leak max nW
=========== ====== ======== ====== ========== ============= ============ ========= =========== ===========
tspc_div2_1 tt     23.59    181    258        79            55           16.3      129         51312
tspc_div2_1 ss     23.59    265    394        110           79           13.0      3.31        21944
=========== ====== ======== ====== ========== ============= ============ ========= =========== ===========

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - fh
   * - divides by two at the design frequency (5 GHz at tt, 3 GHz at ss)
     - yes
     - yes
     - yes, at both
   * - divides by two at 1.2 times it (6 and 3.6 GHz, stretch)
     - no
     - yes
     - yes, at both
   * - highest toggle frequency through ``sg13g2_inv_1``
     - 5.59 GHz
     - 3.59 GHz
     - 7.77 GHz
   * - energy per input period at 1 GHz, 5 fF on Q
     - 20.5 fJ
     - 16.3 fJ
     -
   * - lowest clock frequency
     -
     -
     - 1.36 MHz

At 6 GHz and tt Q still changes on every rising edge, but it no longer reaches
90 % of VDD in every period, so the run does not count as dividing by two.
``tspc_dff_1`` holds its data down to 1.72 MHz at fh.

Second simulation
-----------------

``benches/toggle_scan_tspc.sp`` drives the same inverter with a full-swing sine
from 7 GHz down in 0.1 GHz steps and counts the crossings of CLK and Q on the
simulated nodes. ``lutrim hand`` compares its first passing step with the toggle
search within 10 %: 5.5 GHz against 5.59 GHz, -1.5 %. ``lutrim char``'s own second
simulation at tt agrees with the tables within 1 % for both delays at 300 fF, the
CLK capacitance and the energy of two periods, and signoff's arcs check passed
every item of ``tspc_div2_1`` at tt and ss.

tspc_counter
============

``tspc_counter`` is the pulse-swallow counter of the demonstrator, placed and
routed as a block of its own so that the TSPC sign-off does not wait for the CML
prescaler (design review DR-1). It is clocked by the prescaler's output and
divides by N = 2P + S, where P = N[4:1] is the program count and S = N[0] the
swallow count. With prescaler moduli of 2 and 3 every N is reached with S at 0 or
1, so the swallow counter is one flip-flop: it holds MC high for the first
prescaler cycle of each output period, which then lasts three input periods
instead of two. The source is ``flow/counter/tspc_counter.v``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - prescaler output, rising edges counted
   * - N[4:0]
     - input
     - division value; codes 4 to 31 divide by 4 to 31, codes 0 and 1 by 32 and 33; codes 2 and 3 are outside the range and stop FOUT at either level (MC stays high for code 3)
   * - MC
     - output
     - modulus control of the prescaler, high for one count in each output period when N is odd
   * - FOUT
     - output
     - one clock period high in every N input periods of the prescaler
   * - FOUT2
     - output
     - FOUT divided by two in a ``tspc_div2_1``, high for exactly one FOUT period, so its duty cycle is 50 % at any N
   * - VDD, VSS
     - supply
     - 1.2 V and ground, on straps of TopMetal1

The program counter is a ring of 16 ``tspc_dff_1`` that one token walks down. The
token enters at position P - 1 (P = 0 counts as 16) and reloads the ring when it
reaches position 0. The reload select drives every position, so position 0 has
four copies and four complement copies, each pair driving four positions, and
every position selects between the reload and the shift with two levels of kit
NAND2 gates. These gates are instantiated in the source, because synthesis
otherwise merged the static decode of N into the select path, which cost about
80 ps in the flow's timing. A complement copy takes the inverse of its partner's
next state from one AOI gate on the same inputs, so the two never agree, and
position 1 has a second flip-flop that feeds the complement copies. A 1 shifts in at the top of the ring, so an empty ring fills
and reloads within 16 clocks and the counter starts without a reset. The
division value is taken as static: a new value takes effect at the first reload
that its decode reaches in time, and the period in between may lie between the
old and the new length.

The block holds 26 ``tspc_dff_1`` and 94 kit cells (1428 um2 of cells in a
core of 55 % utilisation). ``flow/counter/config.mk``
runs OpenROAD-flow-scripts on the kit's ihp-sg13g2 platform with the committed
LEF and Liberty of ``tspc_dff_1`` and its GDS from ``build/gds``. The block has
its own power grid (``flow/counter/pdn.tcl``): Metal1 rails and TopMetal1
straps without a ring. The clock tree uses ``sg13g2_buf_16``, the ports are not
buffered, and the flow's timing repair after clock-tree synthesis and global
routing is skipped, because its rebuffering of the select nets made them slower
in the flow's own timing. The prescaler samples MC two input periods after its
output edge, one clock period at the divide-by-2 modulus, so MC comes straight
from a flip-flop.

Checks
------

signoff's routed check on ``signoff/tspc.toml`` reads the block's ODB and GDS,
finds ``tspc_dff_1`` in it as drawn, and passes the kit's DRC deck and LVS. Its
item for ``tspc_div2_1`` stays open until that cell is drawn.

``bin/lutrim counter logic`` simulates the routed gate-level netlist in Icarus
Verilog with the kit's cell models and the generated model of ``tspc_dff_1``,
every flip-flop starting from a value of a fixed random sequence, behind the same
ideal prescaler at 1 GHz. It steps N from 33 down to 4, each value for two output
periods, and fails unless every second period has exactly N input periods.

``signoff/tspc.toml`` also lists the routed counter as a block cell
(``row = false``). ``make counter`` writes its schematic from the routed
database with OpenROAD ``write_cdl``, on the kit's ``sg13g2_stdcell.cdl``,
``cells/tspc_dff_1.cdl`` and ``cells/tspc_div2_1.cdl``, with the ports in the order of the ``.subckt`` line,
and its LEF with ``write_abstract_lef``. signoff extracts the block, matches it
in LVS and hands its netlist to the counter bench, which stands in for the logic
check, because 26 flip-flops without reset have no defined start.

The gate-level timing run is the same Icarus testbench, compiled with
``-gspecify`` and annotated with the SDF that OpenSTA writes for the routed block
with its SPEF at tt and ss. The delays are first derated by arc class
(flip-flop clock-to-Q, kit gates, clock tree) by the factors of
``runs/counter_derate.csv``, so that the gate-level timing is never the
optimistic one. Icarus applies no SDF timing check, so the counter clock runs at
the design period less the largest setup time of the SDF, and every N from 33
to 4 must divide. Any SDF message fails the run, and a second run at 0.85 of the
derated static minimum period must divide wrongly, or the delays did not act.

``benches/tspc_counter.sp`` runs through ``bin/lutrim counter bench``, a command
bench of ``signoff/tspc.toml`` that reads signoff's own netlist of the block. The
prescaler is a 2/3 divider of XSPICE gates whose input clock is a list of events
at exact times, so every CLK edge lies 22.00 ps after its input edge (the bench
fails if any lies more than 1 ps off). MC is sampled at the input edge two input
periods after the divider's rising output, and a high MC adds one input period.
The divider output drives CLK with 40 ps ramps, and the N port steps at an input
edge. A period of FOUT is judged when N stood at the rising edge before it, at its
own start and at its end, and it is right when it spans exactly N input periods,
within a quarter period. Each corner has two sessions:

* the power-up run, in which VDD ramps up over 1 ns while the input already runs
  at the design frequency (5 GHz at tt, 3 GHz at ss). N stands at 4 for 60
  input periods, then at 5, 4, 5 and 4, and then at the worst N of the last
  full-range run;
* the search, which holds the input at fixed steps of 0.9, 1.0, 1.1, 1.2 and 1.3
  times the design frequency, each step with N at 5 and 4 (a reload every
  second clock). The highest clock is half the input frequency of the last step
  below the first one with a wrong or unseen period. It is a binding row at the
  design clock (2500 MHz at tt, 1500 MHz at ss) and a stretch row at 1.2 times it
  (3000 and 1800 MHz).

FOUT2 is judged in the Icarus function and timing runs and in the power-up run
from its first power-up period to the end of the worst N: in every FOUT period
after the release it must change exactly once (at half of VDD in ngspice), which
makes it FOUT halved with a 50 % duty cycle. The Icarus runs start the
``tspc_div2_1`` from a random state, as they do every flip-flop.

A change of N that does not follow a reload can leave one irregular period of up
to a whole pass of the ring, so each worst N, and each N of the full-range run,
stands 33 input periods longer. In the power-up run the mean and peak-to-peak
supply current that lutrim computes from the waveform must agree within 1 % with
ngspice's own avg and pp measures over the same window, or the bench fails.

``make counter-range`` runs every N from 33 down to 4 at the design frequency
at tt and ss, on the netlist and model header of the last tspc run, in six
sessions a corner. Its report, ``runs/tspc_counter_range.csv``, gives the
periods judged and the largest stray from a whole count for each N, and the
bench takes the wrong or unseen N from it, the lowest two, or else the N that
strayed furthest. It is not part of CI.

Static timing against ngspice
-----------------------------

``bin/lutrim counter paths`` takes the slowest path of the routed block at the
design period from OpenSTA, with the block's SPEF and a 10 ps ramp at CLK, and
simulates the same path in ngspice on signoff's netlist of the block, with CLK
driven by the same ramp and N at 32, so that every reload switches the path.
Each kit gate of the path is also simulated alone with OpenSTA's input slew and
load. The run of commit 91b60cf wrote ``runs/counter_paths.csv``:

.. list-table::
   :header-rows: 1

   * - Arc (path exit[0].flop_n to stage[1].copy.flop)
     - tt ngspice
     - tt OpenSTA
     - ss ngspice
     - ss OpenSTA
   * - clock to the launching flip-flop
     - 115.7 ps
     - 144.4 ps
     - 183.2 ps
     - 217.9 ps
   * - clock-to-Q of ``tspc_dff_1``
     - 230.2 ps
     - 233.2 ps
     - 370.2 ps
     - 371.4 ps
   * - NAND2 shift, A to Y (alone in ngspice)
     - 60.8 ps (58.1 ps)
     - 54.0 ps
     - 102.0 ps (93.2 ps)
     - 87.1 ps
   * - NAND2 pick, B to Y (alone in ngspice)
     - 68.2 ps (71.1 ps)
     - 70.1 ps
     - 112.4 ps (116.3 ps)
     - 114.8 ps
   * - clock to the capturing flip-flop
     - 117.1 ps
     - 141.5 ps
     - 185.3 ps
     - 213.9 ps

The clock-to-Q of ``tspc_dff_1`` agrees within 1.3 %, because its Liberty is
characterised on the same extracted netlist and models. The first NAND2 is
12.6 % (tt) and 17.1 % (ss) slower in ngspice. Alone, with OpenSTA's own slew and
load, it is still 7.6 % and 7.0 % slower, which is the gap between the kit's
NAND2 Liberty and its transistor models at that point. The rest comes from its
input edge, which is slower in ngspice (49.7 against 39.9 ps at tt), and from
the wiring capacitance of its output, 2.2 fF in signoff's extraction against
0.5 fF in the SPEF. The second NAND2 agrees within 3 %. The clock tree is 15 to
20 % faster in ngspice, with the wiring of the clock nets at 18 to 23 fF in the
extraction against 6 to 9 fF in the SPEF, so the cause lies in the Liberty of
the clock buffers and was not pursued further. Launch and capture share the
tree, and the skew between them is 1.4 ps in ngspice and -2.9 ps in OpenSTA.

The SDF of the gate-level timing run is derated by class with the largest
ratio of ngspice to OpenSTA in each class, and never by less than 1, so that the
gate-level timing is never the optimistic one (``runs/counter_derate.csv``): kit
gates by 1.126 at tt and 1.171 at ss, clock-to-Q of ``tspc_dff_1`` and the clock
tree by 1. The derated static minimum period is 368.0 ps at tt (2717 MHz) and
604.7 ps at ss (1654 MHz), against design periods of 400 and 667 ps.

Figures
-------

The counter bench's figures are from ``signoff run signoff/tspc.toml`` at commit
3964a5b (2026-12-23, 04:41 UTC, 8 cores), whose counter sessions took 352 s. The
full-range figures are from ``make counter-range`` at commit f9b69de
(``runs/tspc_counter_range.csv``, 04:31 UTC, 1096 s and 117 CPU-minutes), and
the gate-level and static figures from ``make counter`` at the same code. The CI
run of commit 68397b1 (.ci/run on a clean clone, 8 cores) gave every figure of
the bench and of the gate-level run the same.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (5 GHz in)
     - ss (3 GHz in)
   * - N of 4 to 33 that divide wrongly at the design input frequency (full-range run)
     - none
     - none
   * - periods judged for each N (full-range run)
     - 2 to 11
     - 2 to 11
   * - largest stray of a period from a whole count of input periods (full-range run)
     - 0.005 (N = 13, 28, 31)
     - 0.005 (N = 6, 26, 27)
   * - N of 5 and 4 that divide wrongly after the power-up
     - none
     - none
   * - worst N of the full-range run, after the power-up
     - 13, right
     - 6, right
   * - highest clock, N = 5 and 4, steps of 0.1 of the design frequency, with FOUT2 (CI run of d3355dc)
     - 2750 MHz (5.5 GHz right, 6.0 GHz wrong)
     - 1650 MHz (3.3 GHz right, 3.6 GHz wrong)
   * - FOUT periods in which FOUT2 did not change exactly once, power-up run (CI run of d3355dc)
     - none of 20
     - none
   * - highest clock of the derated static timing
     - 2717 MHz
     - 1654 MHz
   * - N that divide wrongly in the gate-level timing run at the design period less setup
     - none (400.0 ps)
     - none (665.3 ps)
   * - N that divide wrongly at 0.85 of the derated static minimum period
     - all 30 (312.8 ps)
     - all 30 (514.0 ps)
   * - VDD current in the power-up run, mean
     - 3.84 mA
     - 2.05 mA
   * - VDD current in the power-up run, peak-to-peak over mean
     - 189.6 %
     - 211.8 %

The counter divides by every N at its design frequency at both corners, also
when it starts from the VDD ramp at full rate. The highest clock of ngspice lies
5.8 % above the derated static timing at tt and 0.2 % below it at ss, and ``lutrim
hand`` holds the two within 15 %. Every CLK edge of every session lies 22.00 ps
after its input edge. The extracted netlist of the block is the same in every
run of ``signoff extract`` and of signoff's own pex, apart from its comment
lines, so runs of the same sources give the same figures.

Supply ripple
-------------

The acceptance figure is the peak-to-peak of the current drawn from the VCC
source over its mean, at tt, while the chain of ``cml_buf_m``, ``cml_div2_m``
and ``cml_div2_m`` divides 5 GHz (``benches/ripple.sp``). The chain is the
abutted cell ``cml_div2_chain``, extracted with its rails, its buffer taking a
5 GHz pulse train with 20 ps edges and its last divider driving the clock
input of a ``cml_div2_m`` supplied apart. The window runs from 3.2 to 6.4 ns,
four whole periods of the last output, at the simulator's own time points with
a largest step of 1 ps, and the bench fails unless both dividers divide by two
in it. In the CI run of 5abc8c3 the chain draws 5.804 mA and 14.17 %
peak-to-peak, against the limit of 10 %. The same three cells extracted on
their own give 14.18 %, and the static tails of the cells add up to 5.857 mA.
The row stands in ``signoff/pending``.

Before extraction the chain draws 5.9 %, and with the first routing of
``cml_div2`` it drew 17.0 %, so the excess comes from the wiring that the
clock followers and the outputs charge at each edge, not from the tails.
Probes on the extracted cells of the run above, each changing one thing in the
chain of separately extracted cells, gave:

.. list-table::
   :header-rows: 1

   * - Change
     - icc_pp_pct
   * - none
     - 14.18 %
   * - both trees of each divider on an ideal current source of 0.795 mA in
       place of the rppd and rsil tail
     - 14.06 %
   * - 40 uA to VEE on every upper emitter node of each divider
     - 12.96 %
   * - 80 uA on each of those nodes
     - 11.93 %
   * - 1 ohm between the supply and the chain, and 30 pF from the chain's VCC
       to VEE
     - 3.32 %
   * - 3 ohm and 11 pF
     - 3.07 %
   * - the two dividers alone, without the buffer
     - 16.73 % of their own mean

Active tails, the plan's first lever, would therefore gain little here. A
filter works, but 1 ohm at 5.8 mA already spends more than the 5 mV budget of
``doc/template.rst``, so it needs a cell that draws from the supply through
its own resistor and a swing window with room for the drop. The next step is
the wiring itself (shorter clock-follower emitter nets and less capacitance
on the dividers' outputs), followed by bleeds.

For the TSPC counter the figure is 189.6 % at tt, taken from an ideal VDD
source with no decoupling over the power-up run's periods with N at 5 and 4.
CMOS draws its current in spikes at the clock edges, so the figure says little
more than that the counter needs its own decoupling and must not share the CML
supply.
