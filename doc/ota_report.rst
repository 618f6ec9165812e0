.. ------------------------------------------------------------------------------
.. ota_report.rst    Sizing, layout and checked figures of chargeamp_ota
.. ------------------------------------------------------------------------------

====================================
chargeamp_ota, sized and laid out
====================================

1 Scope
=======

This report covers the folded-cascode OTA ``chargeamp_ota`` as hastesizer sizes it
from the default specification, ``specs/humidity_frontend.toml``. It gives the sizing,
the devices, the predictions and their check, the layout and its sign-off, a hand
check of the predictions at tt, and the saturation figures at the crossings.

Every figure below comes from the run at commit ef7553b on a clean clone, unless a
section names another deck. That run was ``make``, then
``.venv/bin/python -m hastesizer.check specs/humidity_frontend.toml`` (the command of
``make check-sizer``), then ``signoff run -v signoff/chargeamp.toml``. The predictions
are those of its ``build/predictions.json``, the devices those of its
``build/design/chargeamp_ota.toml``, and the extracted netlist and bench logs lie in
its ``build/signoff/chargeamp/``.

2 Sizing
========

The sizer follows the method of the hastesizer architecture, Section 4.3. It sized this
design at ss_hot, the corner that asks for the most current. Its choices are listed
below.

========================================  ==========================================
Quantity                                  Value
========================================  ==========================================
Sizing corner                             ss_hot
Pair gm/ID target                         14.87, 85 % of the ceiling of 17.49
Tail current                              2.0 uA, 1.0 uA a side
Current a finger of the sources           0.25 uA (ibias over two reference fingers)
Source length, NMOS and PMOS              4 um
NMOS cascode length                       4 um, four fingers a unit current
PMOS cascode length                       6 um, one finger a unit current
Input pair length                         1.5 um
vbn2 chain and vbp2 diode length          20 um
========================================  ==========================================

The passives come from the kit's models. The sizer sizes the square MIM unit to
250 fF at tt from two kit instances, and at each corner it reads from kit instances
the unit's capacitance and the capacitance that the switches of the transfer phase put
on ``sum`` and on ``out``. The values at the three corners are listed below, in fF.

=========  =========  ================  ================
Corner     MIM unit   Switches on sum   Switches on out
=========  =========  ================  ================
tt         249.98     3.14              6.10
ss_hot     283.49     3.21              6.26
ff_cold    218.72     3.06              5.94
=========  =========  ================  ================

The load at each corner is C_L = Cint (1 - beta) + 50 fF + C_out, with beta = Cint /
(Cint + C0 + Cref + Cp), Cint six units, Cref two units, C0 = 500 fF and Cp the input
gate of in_b and the switches on ``sum``. C_out holds the cascodes' drain capacitance,
the switches on ``out`` and output_stray, 40 fF in the specification, which stands for
the wiring and drain junctions on ``out`` that the schematic leaves out.

The pair's current comes from gm1 = 2 pi x 1.2 x 2 MHz x C_L at every corner, with 1.2
the design margin on the UGF limit of 2 MHz. At ss_hot C_L is 776.8 fF, so gm1 must
reach 11.71 uS, and at the pair's gm/ID target of 14.87 a side needs 0.79 uA. The tail is a whole, even number of 0.25 uA fingers, so the
sizer rounds it up to eight fingers, 2.0 uA, and the pair reaches 14.87 uS at ss_hot.
The sinks carry the whole tail each. The fingers of every device but the vbn2 chain
and the vbp2 diode, which have one each, follow from its current and its gm/ID at
ss_hot. They are rounded to whole fingers, the pair's in units of four a side and the
tail's in pairs.

The source length, the cascode length and the cascode share (the fingers that carry
one unit current) are searched one side at a time, 27 choices for the NMOS side and
18 for the PMOS side, for ID/gds >= 5 V of every source and cascode at the three corners. The sizer takes the
first choice that also holds every crossing, and when none does, the choice whose
worst crossing comes nearest. No choice holds the crossing ss_cap_low (Section 7), so
both sides carry the nearest choice.

3 Design
========

The devices of the sized design are listed below. Every finger is 2 um wide, and the
netlist writes one instance a finger, 127 in all.

======================  ======  ========  ========  ==============
Device                  Type    Fingers   L (um)    Current (uA)
======================  ======  ========  ========  ==============
in_a                    pfet    16        1.5       1.0
in_b                    pfet    16        1.5       1.0
in_dummy                pfet    4         1.5       0
tail                    pfet    8         4         2.0
sink_a                  nfet    8         4         2.0
sink_b                  nfet    8         4         2.0
ncas_a                  nfet    16        4         1.0
ncas_b                  nfet    16        4         1.0
pcas_a                  pfet    4         6         1.0
pcas_b                  pfet    4         6         1.0
top_a                   pfet    4         4         1.0
top_b                   pfet    4         4         1.0
ref                     nfet    2         4         0.5
ref_cascode             nfet    2         4         0.5
vbp1_sink               nfet    2         4         0.5
vbp1_sink_cascode       nfet    2         4         0.5
vbp1_diode_cascode      pfet    2         6         0.5
vbp1_diode              pfet    2         4         0.5
vbn2_source             pfet    1         4         0.25
vbn2_diode_top          nfet    1         20        0.25
vbn2_diode_middle       nfet    1         20        0.25
vbn2_diode_bottom       nfet    1         20        0.25
vbp2_sink               nfet    2         4         0.5
vbp2_diode              pfet    1         20        0.5
======================  ======  ========  ========  ==============

4 Predictions and the prediction check
======================================

The sizer's predictions at the three corners of the specification are listed below.
The design margin of the specification is 20 % on each limit and 6 dB on the gain, and
every prediction keeps it.

==========================  ========  ========  ========  ===========
Figure                      tt        ss_hot    ff_cold   Limit
==========================  ========  ========  ========  ===========
Load C_L (fF)               719.1     776.8     663.8
Feedback factor beta        0.585     0.600     0.567
DC gain (dB)                92.07     90.39     91.98     at least 70
Unity-gain freq. (MHz)      4.115     3.046     5.290     at least 2
Phase margin (deg)          78.6      79.7      77.7      at least 60
Slew rate (V/us)            2.78      2.57      3.01
Settling time (us)          0.734     0.910     0.713     at most 2.5
Supply current (uA)         5.75      5.75      5.75      at most 10
Output range, low (V)       0.860     0.685     0.734
Output range, high (V)      2.440     2.315     2.866
==========================  ========  ========  ========  ===========

The prediction check (hastesizer architecture, Section 4.4) simulated the emitted
netlist with ngspice at the three corners. It made 78 comparisons, the gm of 24
devices and the gain and UGF at each corner, and all lie inside the stated factors.
Its extremes are listed below, each as the ratio of prediction to simulation, or for
the gain as their difference.

===================  ============  ===================  ======================
Comparison           Extreme       Where                Stated factor
===================  ============  ===================  ======================
gm                   0.949         vbp2_sink, ff_cold   1.25 times either way
gm of in_dummy       4.8e-17 nS    ss_hot               below 1 nS simulated
DC gain              -0.41 dB      ff_cold              3 dB either way
UGF                  0.982         ss_hot               1.25 times either way
===================  ============  ===================  ======================

The gm of in_dummy, which carries no current, is compared with the bound on its
simulated gm. The other 69 gm ratios lie from 0.949 to 1.0002.

5 Layout and sign-off
=====================

The generator draws the cell with klayout.db. The NMOS devices lie in a closed p+
substrate ring at the bottom, a routing channel with one met3 trunk a net lies above
it, and the input pair and the PMOS devices lie above the channel in their own n+
rings. The pair is common-centroid in two rows, the second with A and B swapped, with
one dummy finger at each end of each row.

The layout's figures are listed below.

=========================  ========================
Quantity                   Value
=========================  ========================
Outline                    165.75 um x 56.03 um
Area                       9287 um2
Wiring capacitance         791.8 fF
Transistor fingers         127
=========================  ========================

The cell passed the drawn checks below.

=====  ==================================================================
Check  Result
=====  ==================================================================
drc    no violation, without density and antenna rules
lvs    127 devices and 6 ports match, ports in the configuration's order
pex    capacitance-only extraction, no wiring resistors
lef    size as the outline, 6 pins, no metal outside a PIN or OBS
=====  ==================================================================

The op and ac benches ran on the extracted netlist at the three corners. The ac bench
loads ``out`` with Cint (six kit MIM units) in series with two kit MIM units of Cref,
the ideal sensor at C0 = 500 fF and Cp = 100 fF, and 50 fF for the comparator. The
figures are listed below.

========================  ========  ========  ========  ===========
Figure                    tt        ss_hot    ff_cold   Limit
========================  ========  ========  ========  ===========
Supply current (uA)       5.83      5.81      5.85      at most 10
DC gain (dB)              92.09     90.31     92.39     at least 70
Unity-gain freq. (MHz)    3.88      2.90      4.94      at least 2
========================  ========  ========  ========  ===========

The 30 mismatch samples at tt gave the extremes below.

========================  =================  ===========
Figure                    Worst of 30        Limit
========================  =================  ===========
Supply current (uA)       6.17 (sample 12)   at most 10
DC gain (dB)              88.80 (sample 28)  at least 70
Unity-gain freq. (MHz)    3.15 (sample 28)   at least 2
========================  =================  ===========

The extraction holds capacitance only, so the extracted gain equals the schematic gain
of the prediction check at each corner. The extracted UGF lies 5.7 % below the
prediction at tt, 4.7 % at ss_hot and 6.7 % at ff_cold. Against the schematic in the
same ac bench, the prediction check's simulation, the extraction lowers the UGF by
7.1 % at tt, 6.4 % at ss_hot and 8.1 % at ff_cold. The supply current lies 1.4 %
above the prediction at tt, which counts the design currents of the branches.

signoff planted the fault gmid_swap, ``tests/faults/gmid_swap.patch``, in a copy of
the tree and ran ``make check-sizer`` there, after the same command had passed on an
unpatched copy. The patched sizer drew 4 input fingers a side, 2 tail fingers and
1 sink finger a side while it still predicted the figures of Section 4. The check
exited with status 2 and named the worst miss, ncas_a at tt, predicted at 18.1 uS of
gm against 0 uS simulated. At all three corners the ac run found no unity-gain
crossing, so gain and UGF were not compared. signoff counts the fault as passed,
since the check named its miss.

6 Hand check
============

6.1 Operating point
-------------------

``doc/ota_report/hand_check.sp`` puts the OTA in the follower at VCM at tt and prints
the sums over fingers that the hand calculation needs. It ran as
``OMP_NUM_THREADS=1 ngspice -b doc/ota_report/hand_check.sp`` from the root of the
same clone, on the views of the run of Section 1, into which the deck was copied.
``out`` sat at 1.650 V. The sums are listed below. ngspice gives cgs as a negative
transcapacitance, so the table gives its magnitude.

=================  ==========================  ===========
Sum                Devices                     Value
=================  ==========================  ===========
gm_input           in_b, gm                    18.81 uS
gds_input          in_b, gds                   79.6 nS
id_tail            tail, id                    2.038 uA
gds_sink           sink_b, gds                 248.1 nS
gm_ncascode        ncas_b, gm                  18.64 uS
gmbs_ncascode      ncas_b, gmbs                6.86 uS
gds_ncascode       ncas_b, gds                 20.06 nS
gm_pcascode        pcas_b, gm                  8.923 uS
gmbs_pcascode      pcas_b, gmbs                2.635 uS
gds_pcascode       pcas_b, gds                 22.69 nS
gds_top            top_b, gds                  94.92 nS
gm_mirror          top_a, gm                   10.82 uS
cdd_sink           sink_b, cdd                 12.89 fF
cdd_input          in_b, cdd                   -0.00004 fF
cgs_ncascode       ncas_b, cgs                 209.80 fF
cgg_top_a          top_a, cgg                  51.54 fF
cgg_top_b          top_b, cgg                  51.53 fF
cdd_ncascode_a     ncas_a, cdd                 0.013 fF
cdd_pcascode_a     pcas_a, cdd                 0.034 fF
cdd_ncascode       ncas_b, cdd                 0.040 fF
cdd_pcascode       pcas_b, cdd                 0.007 fF
=================  ==========================  ===========

``tests/test_hand_check.py`` fails when a sum of the deck and the device list that the
sizer writes differ in their fingers.

6.2 Gain
--------

Each cascoded branch has the resistance R = r_cas + r_below + (gm + gmbs) r_cas
r_below, with r_cas = 1/gds of the cascode and r_below the resistance at its source.
Below ncas_b, r_below = 1 / (248.1 nS + 79.6 nS) = 3.051 MOhm, and with r_cas =
49.85 MOhm, R_down = 49.85 MOhm + 3.051 MOhm + 25.50 uS x 49.85 MOhm x 3.051 MOhm =
3.931 GOhm. Below pcas_b, r_below = 1 / 94.92 nS = 10.535 MOhm, and with r_cas =
44.06 MOhm, R_up = 44.06 MOhm + 10.535 MOhm + 11.558 uS x 44.06 MOhm x 10.535 MOhm =
5.420 GOhm. Rout = R_down || R_up = 2.279 GOhm, and the gain is
gm1 Rout = 18.81 uS x 2.279 GOhm = 42 850, or 92.64 dB.

6.3 Load and UGF
----------------

Cint and Cref take the MIM unit of 249.98 fF at tt, so Cint = 1499.91 fF and
Cref = 499.97 fF. Cp is the summing capacitance of the predictions, 65.38 fF, which
holds the input gate of in_b from the tables (62.24 fF) and the switches on ``sum``.
The feedback factor is beta = 1499.91 / (1499.91 + 500 + 499.97 + 65.38) = 0.5847.
C_out = 0.040 fF + 0.007 fF + 6.10 fF + 40 fF = 46.15 fF, the cascodes' drains from
the deck, the switches on ``out`` and output_stray. The schematic gives the fingers
no junction areas, so the cascodes' drains add only 0.047 fF. The output capacitance
of the predictions, 46.15 fF, holds the same three parts with the cascodes' drains
taken from the tables. C_L = 1499.91 fF x (1 - 0.5847) + 50 fF + 46.15 fF =
719.06 fF, and UGF = 18.81 uS / (2 pi x 719.06 fF) = 4.163 MHz.

6.4 Phase margin
----------------

The loop crosses over at beta x UGF = 0.5847 x 4.163 MHz = 2.434 MHz. The folding
node holds C_fold = 12.89 fF + 0.00 fF + 209.80 fF = 222.69 fF (drains of sink_b and
in_b, gate to source of ncas_b), so its pole lies at
(18.64 uS + 6.86 uS) / (2 pi x 222.69 fF) = 18.22 MHz. The mirror node holds
C_mirror = 51.54 fF + 51.53 fF + 0.013 fF + 0.034 fF = 103.11 fF (gates of top_a and
top_b, drains of ncas_a and pcas_a), so its pole lies at
10.82 uS / (2 pi x 103.11 fF) = 16.70 MHz. As in the sizer's prediction, the mirror
adds a zero at twice its pole, and
PM = 90 - atan(2.434 / 18.22) - atan(2.434 / 16.70) + atan(2.434 / 33.40) =
90 - 7.61 - 8.29 + 4.17 = 78.27 deg.

6.5 Slew and settling
---------------------

The tail current of 2.038 uA slews the load at 2.038 uA / 719.06 fF = 2.834 V/us. The
largest step is dVmax = (100 fF + 0.03 fF) x 3.3 V / 1499.91 fF = 0.220 V, with
0.03 fF the difference of C0 and Cref, so the output moves
VDD/6 + dVmax = 0.550 V + 0.220 V = 0.770 V. Settling takes
0.770 V / 2.834 V/us + ln(1000) / (2 pi x 2.434 MHz) = 0.272 us + 0.452 us = 0.723 us.

6.6 Comparison
--------------

The hand figures at tt are compared with the predictions below.

=======================  ==========  ============  ========================
Figure at tt             By hand     Prediction    Hand against prediction
=======================  ==========  ============  ========================
DC gain (dB)             92.64       92.07         +0.57 dB (1.068 times)
UGF (MHz)                4.163       4.115         1.012
Fold pole (MHz)          18.22       18.89         0.965
Mirror pole (MHz)        16.70       16.61         1.006
Phase margin (deg)       78.27       78.64         -0.37 deg
Slew rate (V/us)         2.834       2.781         1.019
Settling time (us)       0.723       0.734         0.986
=======================  ==========  ============  ========================

The gain and the UGF agree with the prediction within 10 %, as the hand check
requires. The hand gain lies 0.57 dB above the prediction and 0.55 dB above the
schematic ac bench of the prediction check (92.09 dB). The two operating points
differ most in gmbs of ncas_b, 6.86 uS in the deck against 8.40 uS in the prediction,
which lowers R_down, and in gds of top_b, 94.92 nS against 111.2 nS, which raises
R_up. The poles, phase margin, slew rate and settling time agree within 3.5 %. The
predicted slew rate takes the design's tail current of 2.0 uA. These four figures are
hand calculations from one operating point, not measurements. No bench of the
sign-off measures them yet, since the loop and settle benches are not built.

7 Crossings
===========

The sizer predicts the output range and the saturation of both output stacks at the
six crossings of the specification as well as at the corners. The table below gives,
for the corners and then the crossings, the process, supply and temperature, the
resistor and capacitor corner where it is not nominal, and the sized output range. It
gives the folding node fb and the PMOS cascode's source pb as their distance from the
rail, with the output at VCM, and the worst ID/gds of each side's sources and
cascodes with its device and the range edge where it lies.

===========  ========================  ===============  ======  =========  =====================  =====================
Case         Conditions                Range (V)        fb (V)  VDD - pb   NMOS side ID/gds (V)   PMOS side ID/gds (V)
                                                                (V)
===========  ========================  ===============  ======  =========  =====================  =====================
tt           tt, 3.3 V, 27 C           0.860 to 2.440   0.317   0.282      7.79, sink_b, low      8.83, top_b, high
ss_hot       ss, 3.0 V, 125 C, high    0.685 to 2.315   0.399   0.336      6.97, ncas_b, low      9.13, pcas_b, high
ff_cold      ff, 3.6 V, -40 C, low     0.734 to 2.866   0.258   0.239      5.18, sink_b, low      6.68, top_b, high
ss_cold      ss, 3.0 V, -40 C          0.780 to 2.220   0.258   0.245      5.11, sink_b, low      7.14, top_b, high
ff_hot       ff, 3.0 V, 125 C          0.780 to 2.220   0.396   0.325      11.92, sink_b, low     9.42, top_b, high
sf           sf, 3.0 V, 27 C           0.780 to 2.220   0.322   0.284      8.09, sink_b, low      8.90, top_b, high
fs           fs, 3.0 V, 27 C           0.780 to 2.220   0.311   0.280      7.47, sink_b, low      8.76, top_b, high
ss_cap_low   ss, 3.0 V, 125 C, low     0.608 to 2.392   0.399   0.336      3.04, ncas_b, low      2.60, pcas_b, high
ff_cap_high  ff, 3.6 V, -40 C, high    0.827 to 2.773   0.258   0.239      5.19, sink_b, low      6.71, top_b, high
===========  ========================  ===============  ======  =========  =====================  =====================

At ss_cap_low (ss, 3.0 V, 125 C, cap low) the output stacks miss the rule of 5 V.
ncas_b reaches 3.04 V at the low edge and pcas_b 2.60 V at the high edge, and no
choice of source length, cascode length and cascode share that the sizer tries holds
either stack there. The cascode bias holds fb between 0.26 V at -40 C and 0.40 V at
125 C above vss, and pb between 0.24 V at -40 C and 0.34 V at 125 C below vdd. This
crossing has the bias of ss_hot, where both lie farthest from their rails, and the
low MIM unit of 218.72 fF, which gives the largest step, dVmax = 0.372 V. Its range
therefore leaves only 0.61 V to each rail, so ncas_b keeps about 0.21 V of VDS above
fb and pcas_b about 0.27 V of VSD below pb at the range edges.

The miss stays in ``signoff/pending``, in the sizer's row. No bench of CI measures the
gain at those edges.

8 Repairs of the search, the rounding and the PMOS cascode bias
===============================================================

Sections 2 to 7 describe the sizing of commit ef7553b. Three changes to the sizer
have since changed the design. This section gives the design that they make and the
attempts at the one miss that remains. Its figures come from ``hastesizer build`` and
``make check-sizer`` at commit b86a62b, and from ``signoff run -v
signoff/chargeamp.toml`` at the same commit, unless a paragraph names another run.

8.1 Changes
-----------

The changes are listed below.

- The search takes, among the choices of source length, cascode length and cascode
  share that hold every source and cascode saturated at the corners, one that meets
  every design target at the corners, and of those the one whose NMOS side has the
  highest folding pole, or whose PMOS side has the highest mirror pole. A crossing
  that some choice holds rules out the choices that miss it. One that no choice
  holds does not steer the choice, and stays an open item.
- The pair is rounded up to a whole unit of four fingers a side and the tail up to an
  even count. The pair's predictions are made for the drawn fingers. The gm/ID target
  of 85 % of the ceiling holds at the sized point; the drawn pair lies above it by
  the rounding, which the sizer prints as a note.
- The vbp2 diode is a searched choice of the PMOS side: a unit current a finger of
  its sink spread over one, two or three diode fingers (two on one, three on two,
  four on three).

8.2 Design
----------

The design that the sizer now draws is listed below by its choices.

========================================  ==========================================
Choice                                    Value
========================================  ==========================================
Pair                                      20 fingers a side, L = 1.5 um, 1.0 uA a side
Tail, sinks                               8 fingers each, L = 3 um
Top sources                               4 fingers each, L = 3 um
NMOS cascodes                             8 fingers each (2 a unit current), L = 2 um
PMOS cascodes                             16 fingers each (4 a unit current), L = 4 um
vbp2 diode                                3 fingers on 4 sink fingers, L = 20 um
Supply current, predicted                 6.25 uA
Layout area of chargeamp_ota              15,084 um2
========================================  ==========================================

The figures at the corners are listed below. The predicted figures come from the
build, the schematic figures from the prediction check, and the extracted figures
from the sign-off run.

==========================  ========  ========  ========  ===========
Figure                      tt        ss_hot    ff_cold   Limit
==========================  ========  ========  ========  ===========
DC gain, predicted (dB)     90.67     88.25     91.63     >= 70
DC gain, schematic (dB)     90.50     88.09     91.76
DC gain, extracted (dB)     90.50     88.08     91.78
UGF, predicted (MHz)        4.147     3.061     5.344     >= 2
UGF, schematic (MHz)        4.450     3.268     5.787
UGF, extracted (MHz)        4.111     3.044     5.294
Folding pole (MHz)          71.8      62.0      77.9
Mirror pole (MHz)           25.5      21.5      29.5
Supply, extracted (uA)      6.345     6.324     6.369     <= 10
==========================  ========  ========  ========  ===========

The prediction check finds all 78 comparisons inside the stated factors. The NMOS
cascodes of L = 2 um lift the folding pole from near 19 MHz to 62 MHz and more, as the
review of the search expected, and the gain at ss_hot falls by 2.1 dB to 88.25 dB. The
PMOS cascodes of four fingers a unit current grow the OTA's layout from 9,287 um2 to
15,084 um2, which leaves 4,916 um2 of the 20,000 um2 of the stretch row area for the
rest of the block.

8.3 The NMOS stack at ss_cap_low
--------------------------------

At ss_cap_low the PMOS stack now holds, with pcas_b at 7.12 V at the high edge. The
NMOS stack misses, with ncas_b at 2.85 V at the low edge. The study
``doc/ota_report/ss_cap_low.py`` (run at commit b86a62b, with the tables of the
default specification) made three attempts. Each row below gives the least ID/gds of
the NMOS stack, sink and cascode, at the three corners and at ss_cap_low, for the best
choice of the attempt.

=============================================  ======  ======  =======  ==========
Choice                                         tt      ss_hot  ff_cold  ss_cap_low
=============================================  ======  ======  =======  ==========
As sized                                       7.55    5.72    5.36     2.85
1: vbn2 chain at 0.80 of the unit current      5.91    7.40    4.28     4.42
2: L 4 um / 3 um, share 8, chain at 0.67       6.68    8.33    4.60     4.55
3: sinks at half the unit current a finger,    6.65    7.59    4.80     4.65
share 4, chain at 0.67
=============================================  ======  ======  =======  ==========

The first attempt is the one that Section 7 names: a cascode bias placed for the
range edge. A chain at a lower current a finger lowers vbn2 and so fb, which gives
the cascode more of the headroom at ss_cap_low; at 0.67 of the unit current ss_cap_low
reaches 5.64 V, but ff_cold falls to 3.50 V. The second attempt adds lengths and
shares outside the search (sources of 20 um, cascodes of 6 um, eight fingers a unit
current), and the third halves the sinks' current a finger, the folding branch
carrying the same current.

No attempt holds both ends. In the sized design vbn2 stays between 1.217 V and
1.234 V over the corners and crossings, while the cascode's VGS falls with
temperature, so fb rises from 0.27 V at -40 C to 0.40 V at 125 C. At ff_cold the sink,
with 0.27 V of VDS, is the limit; at ss_cap_low the cascode, with 0.21 V between fb
and the low edge of 0.608 V, is. Every choice tried moves fb at both temperatures
together, so a gain at one end is a loss at the other. A bias that tracks the edge
would need a vbn2 that falls with temperature by about the cascode's 0.13 V; none of
the searched or tried choices gives one. The miss stays in the pending list as
``hastesizer:sizer:ss_cap_low_saturation``, with the best figure of 4.65 V.

The DC gain at the edges of ss_cap_low was measured by
``doc/ota_report/ss_cap_low_gain.sp`` at commit b86a62b: the OTA's ac bench with the
output held at 0.6084 V and at 2.3916 V, the sized range of ss_cap_low, and the input
at VCM. It gives 69.57 dB at the low edge and 83.59 dB at the high edge. The row
dc_gain does not hold at the low edge, by 0.43 dB. This crossing is outside CI, and
the miss is part of the pending row above.

9 Device capacitances as drawn
==============================

9.1 Changes
-----------

Before this change every device of the netlist had no drain or source diffusion, and
the tables held BSIM's intrinsic capacitances, which leave out the overlaps and the
junctions. The change gives each finger the ad, as, pd and ps of the diffusion that the
layout draws for it, including the gate edges in the perimeters, as the kit's models
expect (permod = 1). The tables now hold terminal capacitances, as the report "gm/ID
tables of the thick-oxide devices", Section 2, describes. The sizer adds the junctions
of each row's end stripes to a device's drain and source, and counts on sum half of
in_b's gate-source capacitance, because the tail follows half of the input.
``output_stray`` now stands for the wiring on out alone, 23.4 fF, the figure that
``hastesizer wiring`` read from the extracted OTA of the signoff run of Section 9.3.

The phase margin now takes the poles of fb, fa, the mirror's gate node, pa and pb,
each the conductance of its cascode or diode over the node's capacitance, with pa
inside the mirror's loop. It also takes a delay for each signal finger, because the
drain's share of the channel charge follows the gate and the source. A finger driven
at its gate lags by cdg / gm, and one driven at its source by cds / (gm + gmbs). The
need for the delays was found on 23 December 2026 with the OTA's output held at VCM
and its two output branches apart. There, the direct path lagged by 1.94 deg and the
mirror path by 5.09 deg at 1 MHz at tt, against 1.10 deg and 3.87 deg from the poles
alone.

9.2 Design
----------

The design that commit 698dca0 sizes is listed below. Its supply is 6.0 uA at every
corner.

======================  ========  ==========  ===========================
Devices                 Fingers   L (um)      Current a finger
======================  ========  ==========  ===========================
in_a, in_b              20        1.5         pair at gm/ID 14.87
tail, sink_a, sink_b    8         3           one unit current
top_a, top_b            4         3           one unit current
ncas_a, ncas_b          8         2           half a unit current
pcas_a, pcas_b          4         4           one unit current
vbp2 diode on sinks     2 on 3    20 and 3
======================  ========  ==========  ===========================

The signoff run of commit 698dca0 measured 8,193 um2 for the OTA's layout, against
15,084 um2 for the design of Section 8.2. It ended SIGNOFF OPEN, with lock, DRC, LVS,
extraction, LEF and the three faults passing.

9.3 Phase margin and UGF
------------------------

The figures at commit 698dca0 are listed below. The predicted ones are those of
``build/predictions.json``. The schematic ones are from ``make check-sizer``, with
the phase margin and crossover taken in the transfer network of
``benches/loop_network.sp`` and the UGF in the ac bench. The extracted ones are from
``python -m hastesizer.check specs/humidity_frontend.toml --extracted
build/signoff/chargeamp/netlists/chargeamp_ota.spice``, on the extraction of that
commit's signoff run. That run's own ac bench gave the same extracted UGF.

===================================  ========  ========  ========  ===========
Figure                               tt        ss_hot    ff_cold   Limit
===================================  ========  ========  ========  ===========
Phase margin, predicted (deg)        118.3     122.9     116.5     at least 60
Phase margin, schematic (deg)        115.7     122.0     113.6
Phase margin, extracted (deg)        110.4     114.2     108.5
Crossover, predicted (MHz)           6.51      4.04      7.84
Crossover, schematic (MHz)           7.18      4.38      8.81
Crossover, extracted (MHz)           5.27      3.54      6.45
UGF, predicted (MHz)                 4.205     3.102     5.420     at least 2
UGF, schematic (MHz)                 4.432     3.256     5.758
UGF, extracted (MHz)                 4.251     3.140     5.487
===================================  ========  ========  ========  ===========

The prediction check finds all 84 comparisons inside its stated factors, the phase
margin within 3 deg of the schematic at every corner. Every phase margin, extracted
included, keeps the design margin of 20 % above 60 deg. Without the plate resistors,
the transfer loop's predicted phase margin is 81.7, 82.4 and 81.1 deg, and the row
takes the lesser of the two loops.

The extracted UGF lies 4.1 %, 3.6 % and 4.7 % below the schematic's, against 6.4 % to
8.1 % in Section 5. It is not yet within 3 %. What is still missing from the
schematic is the wiring on out, 23.4 fF of a load near 710 fF at tt, about 3 %. The
prediction counts it through ``output_stray`` and lies within 1.2 % of the extracted
UGF.

The extracted phase margin lies 7.8 to 8.7 deg below the prediction, because the
prediction holds no wiring on the OTA's inner nodes. ``hastesizer wiring`` read the
figures below from the same extraction, coupling capacitances included.

=========  =========  =============================================
Net        Wiring     Node capacitance of the devices at tt
=========  =========  =============================================
fb         46.9 fF    82 fF
fa         43.4 fF    82 fF
mirror     52.6 fF    91 fF
pa, pb     15.9 fF    40 fF
inn        43.7 fF    on sum, beside the 64 fF that the prediction puts there
=========  =========  =============================================

10 Start-up and the auto-zero loop
==================================

10.1 Start-up device
--------------------

The wide-swing bias holds a second state at power-up, with vbn2 near 0 V, ibias at
VDD and vbp2 near 0 V, which ``.op`` never finds. The OTA therefore holds a start-up
device, an nfet of one finger from vbp1 to vbn2 with its gate on ibias. In the second
state its gate stands at VDD and it pulls vbp1 down and vbn2 up until the reference
branch conducts. In operation ibias lies below vbn2, so the device is off. It sits in
the NMOS ring's third row, beside the vbn2 diodes.

The sizer takes the first length of 1, 2 and 4 um whose current in operation, with
the design margin, stays below 2.5 nA at every corner and crossing. The table holds
neither the device's negative VGS nor its VSB above 1 V, and the current grows with
VGS and falls with VSB. The sizer therefore bounds it by the table's current at a VGS
30 mV above its own, but not below 0 V, and at a VSB no higher than 1 V. Commit
c66e590 sizes it at L = 1 um. Its operating point and bound at the corners are listed
below, with the VGS and current of ``make check-sizer`` at that commit.

=========  ============  ============  ============  =============
Corner     VGS, sized    VGS, ngspice  Bound         Current, ngspice
=========  ============  ============  ============  =============
tt         -0.377 V      -0.390 V      0.11 fA       1.0e-22 A
ss_hot     -0.471 V      -0.487 V      75 fA         1.9e-19 A
ff_cold    -0.312 V      -0.325 V      7.8e-20 A     7.0e-24 A
=========  ============  ============  ============  =============

Over the crossings the bound is largest at ff_hot, 0.25 pA. The current in operation
is therefore about four orders of magnitude below 2.5 nA.

10.2 Start-up bench
-------------------

``benches/startup.sp`` runs the follower at VCM, loaded by the integrator load, with
0.5 uA sourced into ibias from a pfet mirror of w = 4 um and l = 4 um. A first run
ramps the supply from 0 V in 10 us with ``uic`` and the reference on. A second run
steps the reference on 20 us after the supply is up. Each node's band is 1 % of its
``.op`` value from the same deck. The figures of commit c66e590 are listed below. The
schematic figures are from runs of the bench on ``build/spice/chargeamp_ota.spice``
at each corner, and the extracted ones are from that commit's signoff run.

===============================================  ========  ========  ========
Figure                                           tt        ss_hot    ff_cold
===============================================  ========  ========  ========
t_supply_us, schematic                           0.92      0.94      0.90
t_reference_us, schematic                        2.08      2.11      1.84
t_supply_us, extracted                           0.93      0.94      0.92
t_reference_us, extracted                        2.61      2.71      2.50
===============================================  ========  ========  ========

The row ``start_up`` holds at most 50 us, and the worst figure is 2.71 us at ss_hot.
Without the start-up device, on the same schematic, both runs of every corner end with
a node outside its band, so the bench reads 101 us. The fault ``startup_removed`` of
``signoff/chargeamp.toml`` plants this and is caught by the row at tt and ff_cold. At
ss_hot the extracted OTA without the device left its second state by itself after
38.8 us in that run.

The hastesizer architecture, Section 3, asks the bench to end with an ngspice error
when a node ends a run outside its band. signoff counts a run that ends in an error as a crash and
not as a catch, so the fault could not be caught that way. The bench instead gives
such a run its whole length after its start, 101 us or 80 us, which fails the row.

10.3 Mirrored currents
----------------------

The tail shares vbp1 with vbp1_diode but sits at a VSD of 0.71 V against 0.26 V at tt,
and carried 2.058 uA in an ngspice ``.op`` of the sized schematic against the 2 uA
drawn. The predictions took the drawn currents, which put the pair's gm 2.7 % low
(a ratio of 0.973 at tt in the check before this change) and the transfer loop's
phase margin 0.9 to 2.9 deg high.
The predictions now take the tail's and the sinks' currents from their mirrors' gate
voltages and their own VDS, and the pair, cascodes and top sources follow. The sizing
choice is unchanged. In the check of commit c66e590 the pair's gm lies within 0.4 %
and the transfer loop's phase margin within 0.9 deg at every corner.

10.4 Auto-zero loop
-------------------

In the sample phase the OTA is a follower through the sample switch. The sizer
predicts the loop from the OTA's response driving its own output capacitance and the
comparator, with the switch's on-resistance in series with sum. On sum sit the gate
of in_b, the switches' capacitances and Cref and the sensor through their plate
resistors. The on-resistance at VCM and the switches' capacitances of the sample
phase come from the passives run of each corner, 6.6, 13.3 and 3.6 kOhm at tt,
ss_hot and ff_cold. ``benches/sample_loop.sp`` builds the same phase around the OTA
cell with the block's switch cells as kit devices, Cint on a floating plate, and the
plate resistors, and breaks the loop by Tian's probe at the inverting input's gate.

The figures at commit c66e590 are listed below. The predicted ones are from
``build/predictions.json``, the schematic ones from ``make check-sizer``, and the
extracted ones from that commit's signoff run.

===================================  ========  ========  ========  ===========
Figure                               tt        ss_hot    ff_cold   Limit
===================================  ========  ========  ========  ===========
Phase margin, predicted (deg)        108.1     117.0     104.9     at least 60
Phase margin, schematic (deg)        108.6     117.3     106.0
Phase margin, extracted (deg)        105.6     110.6     103.5
Crossover, predicted (MHz)           8.57      5.24      10.75
Crossover, schematic (MHz)           8.44      5.14      10.56
Crossover, extracted (MHz)           6.00      3.99      7.42
===================================  ========  ========  ========  ===========

Above the plates' corner near 2.5 MHz the plate resistors, not Cref and the sensor,
load sum, and the loop crosses well above it. The second figure of the schematic, an open-loop ac run of the same
network with a replica OTA's gate on sum, gave 108.67 deg at 8.434 MHz at tt against
108.62 deg at 8.439 MHz by Tian's probe.

The extracted crossovers of the sample loop lie 22 % to 30 % below the schematic's,
and those of the transfer loop 19 % to 27 %. ``python -m hastesizer.check
--extracted`` on that commit's extraction finds the sample loop's predicted phase
margin within 3 deg of the extracted one at tt and ff_cold, and 6.3 deg above it at
ss_hot. The prediction still holds no wiring on
the OTA's inner nodes, as Section 9.3 states, and on sum that wiring weighs more in
the sample loop than in the transfer loop.

11 Gain over the output range
=============================

The dc_gain row is now read with ``out`` at VCM and at both bench end points, 20 mV
inside each corner's sized output range, as the repair of findings X4, Z1 and Z2 in
the design review record asks. This section gives the method, the design that the
new judgement of the output stacks chose, and its figures. The predictions come from
``make`` and the schematic figures from ``make check-sizer`` at commit 3aafba8, and the
extracted figures from ``signoff run -v signoff/chargeamp.toml`` at the same commit.

11.1 Method
-----------

The ac bench holds inp at VCM and sets ``out`` by a source in series with the
inductor that closes the DC loop, so the pair keeps its balance at every set point.
The source first runs at 0 V, and the set points take off the offset that ``out``
then shows, so that under mismatch too ``out`` lands within 2 mV of each end point;
the bench stops when it does not. It prints the three gains, and ``gain_db`` is the
least.

The sizer solves the output stack at each end point and predicts the gain there. A
first prediction missed the simulated gain at ff_cold's high end point by 5.9 dB,
90.41 dB against 84.49 dB. There the NMOS cascode holds 2.6 V of VDS at -40 C, and its
impact-ionisation current, 17 pA a finger, flows from ``out`` to the substrate with a
slope near 0.15 nS a finger, which BSIM's gds leaves out. The tables now keep that
slope as ``gsub``, from ``isub`` across the VDS grid, and the gain counts it beside
each output device. ``test_substrate_conductance_against_direct_points`` holds the
table's gsub within 10 % of the slope of two direct ngspice points.

The search of each side's lengths and cascode shares now keeps the choices whose gain
at VCM and at the side's end point, low for the NMOS side and high for the PMOS side,
meets the design target of 76 dB at every corner; ID/gds below 5 V is a note. The
crossings rank the kept choices by the same gain against the limit of 70 dB. Then the
vbn2 chain is searched: its current in unit currents and the fingers of each of its
three series elements.

11.2 Design
-----------

The new judgement changed three choices. The NMOS cascodes now carry one unit current
a finger (4 fingers each, was 8), the vbp2 diode is one finger on two sink fingers
(was two on three), and the vbn2 chain keeps one unit current on one finger an
element. The other devices are those of Section 9.2. The predicted supply is 5.75 uA,
against 6.0 uA, and the extracted layout of ``chargeamp_ota`` measures 7,283 um2.

The four chains were predicted as below, each as the least gain over the three
corners and at ss_cap_low, with the other choices as sized.

=================================  ================  ================
vbn2 chain                         Corners (dB)      ss_cap_low (dB)
=================================  ================  ================
1 unit current, 1 finger           76.6, ss_hot      72.3
1 unit current, 2 fingers          73.6, ss_hot      71.4
2 unit currents, 3 fingers         75.8, ss_hot      73.0
1 unit current, 3 fingers          69.0, ss_hot      67.1
=================================  ================  ================

Only the first chain meets the design target at every corner. A chain at a lower
current a finger lowers vbn2 and helps the NMOS stack at the low end, but it takes
the headroom from the sinks and costs more at ss_hot than it gains at ss_cap_low.

11.3 Figures at the corners
---------------------------

The three gains at each corner are listed below.

===============================  ========  ========  ========  ===========
Gain (dB)                        tt        ss_hot    ff_cold   Limit
===============================  ========  ========  ========  ===========
At VCM, predicted                89.53     87.10     90.74
At VCM, schematic                89.63     87.11     91.05
At VCM, extracted                89.63     87.11     91.06
At the low end, predicted        83.46     76.62     81.10
At the low end, schematic        83.57     76.44     81.40
At the low end, extracted        83.57     76.44     81.43     >= 70
At the high end, predicted       89.73     82.53     84.26
At the high end, schematic       89.90     82.18     84.62
At the high end, extracted       89.90     82.18     84.66
===============================  ========  ========  ========  ===========

The end points are 0.880 V and 2.420 V at tt, 0.705 V and 2.295 V at ss_hot, and
0.754 V and 2.846 V at ff_cold. All nine comparisons of ``make check-sizer`` lie within
0.37 dB. On 30 mismatch samples at tt the least gain lies between 81.12 dB and
85.07 dB. The second simulation, ``doc/ota_report/ss_cap_low_gain.sp``, a deck of its
own with the kit's nominal capacitors, reads 76.45 dB at ss_hot's low end point,
against 76.44 dB from the ac bench.

11.4 ss_cap_low
---------------

The same deck gives the gain at ss_cap_low below, against the sizer's prediction.

=================================  ==========  ==========
ss_cap_low                         Deck (dB)   Predicted (dB)
=================================  ==========  ==========
Low end point, 0.628 V             71.87       72.25
High end point, 2.372 V            73.01       74.47
Low range edge, 0.608 V            70.21
High range edge, 2.392 V           69.51
=================================  ==========  ==========

The row dc_gain holds at both end points of ss_cap_low, where the ac bench reads it,
so the pending row ``hastesizer:sizer:ss_cap_low_saturation`` is dropped. The 69.57 dB
of Section 8.3 was read at the range edge, 20 mV beyond the end point, on the design
of commit b86a62b. At the range edges of this design the high edge reads 69.51 dB, and
no bench drives ``out`` there. The NMOS stack still misses ID/gds of 5 V at ss_cap_low,
3.65 V for ncas_b at the low edge, and the build prints it as a note.

12 Least supply
===============

12.1 Method
-----------

After the lengths, the cascode shares and the vbn2 chain are chosen and the tail is
sized, the sizer searches the branches that make up the supply besides the tail. The
vbp1 branch takes one or two unit currents of 0.25 uA, the vbp2 branch one to four and
the vbn2 branch one or two, and the folding cascodes carry one, 1.5 or two times the
pair's side current, where the result is whole unit currents. The settings are tried
in order of supply. The first whose predictions meet every row but the supply with its
design margin at the three corners, and keep every crossing that the chosen design
holds at the dc_gain limit, is taken. For each branch above its least setting, the
sizer keeps the row that the next lower setting misses, and the sizing report and a
refusal on the supply name it.

12.2 Design
-----------

The search changed one choice. The vbp1 branch now carries one unit current, so
vbp1_sink, vbp1_sink_cascode, vbp1_diode_cascode and vbp1_diode have one finger each
(were two), and the tail mirrors vbp1_diode eight to one. The vbp2 branch stays at two
unit currents, since one misses dc_gain at ss_hot, 75.36 dB against
the design target of 76 dB. The vbn2 branch and the folding cascodes are at their
least settings. The gains of Section 11.3 are unchanged.

The predicted supply fell from 5.75 uA to 5.50 uA at every corner. The figures of
``signoff run -v signoff/chargeamp.toml`` on commit 9c789b5, which brought the search,
are listed below.

==============================  ==============  ===========
Supply current                  Measured (uA)   Limit (uA)
==============================  ==============  ===========
op bench, three corners         5.535 to 5.563  at most 10
op bench, 30 samples at tt      5.18 to 6.19    at most 10
==============================  ==============  ===========

The same run measured the extracted ``chargeamp_ota`` at 7,259 um2, caught the four
faults and read start-up at 2.31 us at ss_hot, its slowest corner.

13 Open items
=============

This report does not cover the figures of the chargeamp block; the report "The
integrator block chargeamp on its schematic" gives those of its loop, settle,
transfer, psrr and offset benches, and the report "Noise of the integrator, referred to
capacitance" those of the noise bench. The block is
not laid out, so DRC, LVS, extraction and LEF judge ``chargeamp_ota`` alone. The hand
check of Section 6 is of the design of commit ef7553b and was not repeated for the
designs of Sections 8, 9 and 11. Sections 9 and 10 give the figures of the design of
Section 9.2, not of Section 11.2, whose figures other than the gains lie in the block
report and the sign-off run of commit 3aafba8. The schematic UGF is not yet within 3 % of the
extracted one, and the prediction holds no wiring on the OTA's inner nodes
(Sections 9.3 and 10.4). The items of the specification stand in ``signoff/pending``.
