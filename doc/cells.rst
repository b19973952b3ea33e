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
     - 2.0 x 0.83 um
     - 2.0 x 6.04 um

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
extract`` wrote from the layouts of that commit. That file is kept as
``tests/fixtures/table/values.csv``. Swing and tail current are taken at each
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
cml_buf_h tt     285      2.010   0.741      4.08   5.23   45.1     5.02     462.7
cml_buf_h ss     264      1.752   0.672      5.47   6.74   30.3     4.15     462.7
cml_buf_h fh     321      2.471   0.823      3.75   4.83   56.7     6.47     462.7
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
``cml_buf_h`` shares 2.471 mA among three emitters, 0.823 mA each.

Swing and VCE over the full sweep
---------------------------------

The same run judged the swing and VCE rows over -40, 25 and 125 C and 2.375,
2.5 and 2.625 V at tt, ss and fh (design review DR-5 and DR-6). Swing comes from
operating points and VCE from a short transient that spans one rising and one
falling edge, because the tail node dips while the pair switches.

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
     - 253.0
     - 320.8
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

Not measured yet: the supply ripple of a chain (pending with ``cml_div2_m``)
and mismatch.
