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

The table was written by ``lutrim table`` from the runs of ``make all`` on
2026-12-22 (signoff 1.6c, ngspice 45), on the netlists that ``signoff extract``
wrote from the layouts of that day. Each corner is taken at its own supply and
temperature, which is 2.5 V and 25 C at tt, 2.375 V and 125 C at ss (hbt, res
and cap wcs) and 2.625 V and 125 C at fh (ff and bcs). Swing is the smaller of
the two outputs, and the emitter current is the tail current over one HBT's
emitters. Delay runs from the 50 % crossing of the differential input to
that of the differential output, for the slower edge, with an identical buffer
driving the cell and another loading it. fmax is the highest input frequency at
which the output still swings 200 mV peak to peak. Power is drawn from VCC, and
area is the LEF's size.

========= ====== ======== ======= ========== ======== ======== ======== ========
cell      corner swing mV tail mA emitter mA delay ps fmax GHz power mW area um2
========= ====== ======== ======= ========== ======== ======== ======== ========
cml_buf_l tt     291      0.312   0.312      7.84     21.1     0.78     299.4
cml_buf_l ss     275      0.273   0.273      10.61    14.9     0.65     299.4
cml_buf_l fh     328      0.384   0.384      7.10     27.1     1.01     299.4
cml_buf_m tt     283      0.804   0.804      3.91     48.2     2.01     308.4
cml_buf_m ss     263      0.699   0.699      5.21     32.1     1.66     308.4
cml_buf_m fh     318      0.988   0.988      3.62     60.0     2.59     308.4
cml_buf_h tt     285      2.007   0.669      4.05     45.1     5.02     462.7
cml_buf_h ss     263      1.749   0.583      5.44     30.3     4.15     462.7
cml_buf_h fh     320      2.466   0.822      3.73     56.7     6.47     462.7
========= ====== ======== ======= ========== ======== ======== ======== ========

At a fan-out of one of itself the h version is no faster than m. It is meant
for larger loads, which this table does not cover yet.

The most current through one emitter is 0.988 mA, in ``cml_buf_m`` at fh (2.625 V,
125 C), under the limit of 1 mA. ``lutrim table`` fails the main job when any
emitter in the table exceeds it. The fh corner at its own 2.625 V and 125 C
is the point of the sweep with the most tail current, because it has the
highest supply, the lowest VBE and the lowest resistance.

Swing and VCE over the full sweep
---------------------------------

``signoff run signoff/cml_central.toml`` on 2026-12-22 ran the swing and VCE rows
over -40, 25 and 125 C and 2.375, 2.5 and 2.625 V at tt, ss and fh (design review
DR-5 and DR-6):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
     - Worst at
   * - cml_buf_l_swing
     - 200 to 400 mV
     - 258.2
     - 328.1
     - ss, -40 C, 2.375 V
   * - cml_buf_m_swing
     - 200 to 400 mV
     - 251.0
     - 318.7
     - ss, -40 C, 2.375 V
   * - cml_buf_h_swing
     - 200 to 400 mV
     - 252.6
     - 320.6
     - ss, -40 C, 2.375 V
   * - hbt_vce_max
     - at most 1.6 V
     - 0.842
     - 1.054
     - ss, -40 C, 2.625 V

Cross-checks
------------

``lutrim hand``, run by ``make all``, compares the tt figures at 2.5 V and 25 C
with hand calculations and second simulations. On 2026-12-22 all 23 comparisons
held. VBE is taken as 0.86 V and rppd as 260 ohm a square plus 35 ohm um a head.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Allowed
     - Found
   * - tail_ma
     - (VCC - VBE) / R_tail
     - 10 %
     - +0.4 % (m), +4.1 % (l), +0.4 % (h)
   * - swing_mv, each output
     - measured tail current times R_load
     - 10 %
     - -1.1 and -1.3 % (m), -2.1 and -2.2 % (l), -0.6 and -0.7 % (h)
   * - power_mw
     - VCC times the tail current
     - 5 %
     - 0.0 % (all three)
   * - delay_ps of cml_buf_m (3.91 ps)
     - stage delay of a ring of five (``benches/ring_m.sp``, 3.63 ps)
     - 25 %
     - +7.5 %
   * - fmax_ghz of cml_buf_m (48.2 GHz, bisection, trapezoid input)
     - 1 GHz scan with a sine input (``benches/fmax_scan_m.sp``, 47 GHz)
     - 10 %
     - +2.6 %
   * - vce_max_v, each HBT
     - VBE
     - 20 %
     - +12 to +14 %

The VCE maximum lies above VBE because the tail node dips while the pair
switches.

Not measured yet: the supply ripple of a chain (pending with ``cml_div2_m``),
delay against load beyond a fan-out of one, and mismatch.
