.. ------------------------------------------------------------------------------
.. hand_sizing.rst    Hand sizing of the chargeamp_ota starting point
.. ------------------------------------------------------------------------------

==============================
Hand sizing of chargeamp_ota
==============================

1 Scope
=======

This document derives the hand-sized starting point of the folded-cascode OTA
``chargeamp_ota`` along the sizing method of the hastesizer architecture, Section 4.3.
That design was the device list ``specs/ota_start.toml``, which commit ef7553b removed
when the sizer replaced it. It stays in the history at commit cbd0b4a. The derivation
sizes at ss_hot, the corner with the least gm, and predicts tt, ss_hot and ff_cold.
Every device figure is an ngspice operating point of single 2 um fingers on the kit's
models, printed by one of the decks below.
Each deck loads the sky130A combined library from ``$PDK_ROOT`` and runs on one
thread from the repository's root, for example as
``OMP_NUM_THREADS=1 ngspice -b doc/hand_sizing/points_tt.sp``.

The decks are listed below.

=====================  ========  ===========================================================
Deck                   Corner    Figures
=====================  ========  ===========================================================
points_tt.sp           tt        bias voltages, finger operating points, capacitances, the
                                 VDS at which ID/gds reaches 5 V
points_ss_hot.sp       ss_hot    the same
points_ff_cold.sp      ff_cold   the same
pair_ceiling.sp        ss_hot    gm/ID ceiling of an input finger, gm/ID by finger count
finger_width.sp        ff_cold   tail mirror as 2 um fingers and as lumped instances
pmos_bins.sp           ff_cold   pfet substrate current at five lengths
=====================  ========  ===========================================================

The three points decks share one circuit, ``ota_fingers.cir``. In it each finger
carries its share of its branch current, the bias branches make vbn2 and vbp2, and
the cascodes set the folding nodes fb and pb, so that each finger sees the drain
voltage that the OTA gives it with its output at VCM = VDD/2. The corners are those
of the specification, with the MIM capacitors at cap high at ss_hot and cap low at
ff_cold.

2 Load and feedback factor
==========================

The feedback factor is beta = Cint / (Cint + C0 + Cref + Cp) and the load is
C_L = Cint (1 - beta) + 50 fF + C_out, with Cint and Cref at their corner values
(hastesizer architecture, Section 4.1) and C0 = 500 fF. The gate capacitance of the
eight inverting input fingers is 38 fF, eight times the 4.72 fF that points_tt.sp
prints as ``inp_ff``. Cp is taken as 0.1 pF, the value that the ac bench's 1.1 pF
summing capacitance holds, and the part above the gate stands for wiring and switch
junctions until extraction gives them. C_out is 5.2 fF, four times the 1.31 fF of
one NMOS and one PMOS cascode finger (``out_ff``, points_tt.sp). Both capacitances
move by less than 3 % across the corners.

The load at each corner is listed below, in fF.

=========  ======  ======  ===================  =======  ======
Corner     Cint    Cref    C0 + Cref + Cp       beta     C_L
=========  ======  ======  ===================  =======  ======
tt         1500    500     1100                 0.577    690
ss_hot     1701    567     1167                 0.593    747
ff_cold    1312    437     1037                 0.558    635
=========  ======  ======  ===================  =======  ======

3 Output range
==============

The largest step is ``dVmax = (|dC|max + |C0 - Cref|) x VDD / Cint`` with
``|dC|max`` = 100 fF, and the output range is ``VCM +/- (VDD/6 + dVmax)``. The range at
each corner is listed below, with the crossing of ss and cap low at 3.0 V, which CI
does not run.

=============  ========  ===============  ==========  ========  =========
Case           VDD (V)   C0 - Cref (fF)   dVmax (V)   Low (V)   High (V)
=============  ========  ===============  ==========  ========  =========
tt             3.3       0                0.220       0.88      2.42
ss_hot         3.0       -67              0.295       0.71      2.29
ff_cold        3.6       63               0.446       0.75      2.85
ss, cap low    3.0       63               0.372       0.63      2.37
=============  ========  ===============  ==========  ========  =========

4 Saturation rule
=================

A current source counts as saturated where ID/gds >= 5 V. The VDS (VSD for a pfet) at
which a finger at 0.25 uA reaches 5 V is listed below, in V, from the sweeps of the
points decks. The cascodes are swept with their sources at fb and pb, so that they
carry their body bias.

==========  =========  ======  ======  =======  ========
Finger      Type       L (um)  tt      ss_hot   ff_cold
==========  =========  ======  ======  =======  ========
sink_b      nfet       4       0.265   0.283    0.253
ncas_b      nfet       2       0.280   0.284    0.281
top_b       pfet       4       0.241   0.277    0.217
pcas_b      pfet       4       0.246   0.283    0.221
==========  =========  ======  ======  =======  ========

At these currents the fingers run in weak or moderate inversion, so they reach 5 V
well below the 0.35 V that the hastesizer architecture estimates for L = 4 um.

The bias of Section 9 sets the drains of the sources. The lowest output that keeps
ncas_b saturated is fb plus its 5 V point, and the highest is VDD less the top
source's VSD and pcas_b's 5 V point. Both are listed below with their room to the
range edges of Section 3.

=========  ===============  ==================  ================  ===================
Corner     Lowest out (V)   Room below (mV)     Highest out (V)   Room above (mV)
=========  ===============  ==================  ================  ===================
tt         0.570            310                 2.734             314
ss_hot     0.643            62                  2.335             41
ff_cold    0.525            229                 3.108             261
=========  ===============  ==================  ================  ===================

Both stacks fit the range at every corner. The sources themselves sit above their
own 5 V points, except the sinks at ff_cold. The table below gives each source's
drain above its 5 V point, in mV.

=========  ================================  ================================
Corner     sink_b drain above its 5 V point  top_b drain above its 5 V point
=========  ================================  ================================
tt         26                                80
ss_hot     76                                105
ff_cold    -9                                55
=========  ================================  ================================

The sinks at ff_cold fall just short of 5 V (Section 11), and the gain at ff_cold
(Section 12) shows no loss from it. At the bias of ss_hot the stacks miss the range
of the crossing with cap low by 15 mV below and 37 mV above. The OTA was therefore
run as a follower with its output held at a range edge by a DC source in its
feedback path and its input at VDD/2, as ``doc/ota_report/swing.sp`` does. At the
range edges of the three corners it keeps 76 dB or more. swing.sp holds it at the
crossing's edges at -40 C, 27 C and 125 C, where its lowest gain is 72.1 dB, at
125 C on the low edge.

5 gm/ID targets
===============

pair_ceiling.sp sweeps one input finger at ss_hot with its body on its source and
VSD = 2.0 V. The leakage floor, the current at VSG = 0, is 2.07 pA. On the branch
above 100 times the floor, gm/ID rises as the current falls, so its highest value,
17.2, lies at the lower end of the branch, 0.21 nA. The target is 85 % of it, 14.6.
The other devices are set by their currents and lengths, and their gm/ID follows
from them (Section 11).

6 Input pair
============

The input pair is sized at ss_hot, where gm1 = 2 pi x 1.2 x UGFmin x C_L =
2 pi x 1.2 x 2 MHz x 747 fF = 11.27 uS. At the target of Section 5,
ID1 = gm1 / (gm/ID) = 0.77 uA.

The tail is a mirror of 0.25 uA fingers (Section 9) with an even count, and the
sizing method rounds widths up to whole fingers (hastesizer architecture, Section
4.3, step 9). A tail of 2 ID1 needs 6.2 fingers. Rounded up to a whole, even count,
that is eight, which give ID1 = 1.0 uA, 30 % above the result. Six would give
ID1 = 0.75 uA, 2.6 % below it.

The gm/ID of one input finger when 1.0 uA is split over each side's fingers is listed
below (pair_ceiling.sp).

=================  =====================  =======
Fingers a side     Current a finger (nA)  gm/ID
=================  =====================  =======
4                  250                    12.4
6                  166.7                  13.3
8                  125                    13.9
12                 83.3                   14.5
=================  =====================  =======

The starting point uses eight fingers a side, 5 % below the target. Twelve would
still fall 1 % short of it, with 50 % more input capacitance. The current added by
rounding up outweighs the lower gm/ID. With eight tail fingers and eight input fingers, gm1 at
ss_hot (Section 12) lies 23 % above the rule, so the UGF at ss_hot keeps 48 % of
margin on its limit, more than the 20 % of the design margin.

7 Folding branch
================

Each sink carries ID1 + I_casc. Each sink has as many fingers as the tail (Section
10) and carries the whole tail, so I_casc = ID1 and the rule I_casc >= ID1 holds with
equality. The top sources and the cascodes carry I_casc.

8 Lengths
=========

The lengths are listed below. Step 7 is that of the hastesizer architecture,
Section 4.3, and the other sections are those of this document.

=================================================  ======  ===========================================
Devices                                            L (um)  Reason
=================================================  ======  ===========================================
sinks, top sources, tail and mirror references     4       current sources (step 7)
ncas, ref_cascode, vbp1_sink_cascode               2       NMOS cascodes (step 7)
pcas, vbp1_diode_cascode                           4       substrate current at 2 um (Section 14.2)
input pair and its dummies                         1.5     substrate current at 2 um (Section 14.2)
vbn2 stack and vbp2 diode                          20      bias voltages (Section 9)
=================================================  ======  ===========================================

9 Bias
======

The reference current flows into the cascoded diode ``ref``, which sets the NMOS
mirrors, the sinks, vbp1_sink and vbp2_sink. vbp1_diode, cascoded, carries
vbp1_sink's current and sets the tail and vbn2_source. Section 10 gives their
fingers and currents.

At these currents every device runs in weak or moderate inversion (Section 11), and
a wide-swing cascode bias of the usual kind (hastesizer architecture, Section 4.3,
step 8) cannot set the sinks at 0.3 V to 0.4 V. vbn2 therefore comes from three
stacked diode fingers of nfet at L = 20 um fed by vbn2_source, and vbp2 from one
diode finger of pfet at L = 20 um fed by vbp2_sink. The voltages that they make,
and the drains of the sources that follow from them, are listed below, in V, from
the points decks.

=========  ======  ============  ======  ===========  ============  ===========
Corner     vbn2    ncas VGS      fb      VDD - vbp2   pcas VSG      VDD - pb
=========  ======  ============  ======  ===========  ============  ===========
tt         1.225   0.935         0.290   1.554        1.233         0.321
ss_hot     1.232   0.872         0.359   1.536        1.154         0.382
ff_cold    1.213   0.969         0.244   1.544        1.272         0.272
=========  ======  ============  ======  ===========  ============  ===========

fb is the sinks' VDS and VDD - pb is the top sources' VSD. The stacks hold fb within
0.24 V to 0.36 V across the corners, below 0.3 V at tt and ff_cold, and Section 4
gives the sinks' room to the saturation rule.

10 Whole fingers
================

Every device is a whole number of 2 um fingers, and the netlist writes one instance a
finger (Section 14.1). The devices are listed below, the signal path first.

========================================  ======  ========  ======================  ==============
Device                                    Type    Fingers   Current a finger (nA)   Current (uA)
========================================  ======  ========  ======================  ==============
in_a, in_b                                pfet    8         125                     1.0
tail                                      pfet    8         250                     2.0
sink_a, sink_b                            nfet    8         250                     2.0
ncas_a, ncas_b                            nfet    4         250                     1.0
pcas_a, pcas_b                            pfet    4         250                     1.0
top_a, top_b                              pfet    4         250                     1.0
ref, ref_cascode                          nfet    2         250                     0.5
vbp1_sink, vbp1_sink_cascode              nfet    2         250                     0.5
vbp1_diode, vbp1_diode_cascode            pfet    2         250                     0.5
vbn2_source                               pfet    1         250                     0.25
vbn2_diode_top, _middle, _bottom          nfet    1         250                     0.25
vbp2_sink                                 nfet    2         250                     0.5
vbp2_diode                                pfet    1         500                     0.5
========================================  ======  ========  ======================  ==============

The input fingers and the tail fingers are even in number, so that the pair can be
laid out common-centroid. The input dummies carry no current.

11 Operating points
===================

One finger of each signal-path device, at the current and drain voltage of Section
10 and Section 9, gives the figures below (points_tt.sp, points_ss_hot.sp,
points_ff_cold.sp). gm is in uS, gds in nS and ID/gds in V. gm/ID follows as gm over
the current a finger and lies between 9.1 and 22.3 across the table.

=========  ======  ======  =======  ======  ======  =======  ======  ======  =======
Finger     tt                       ss_hot                   ff_cold
---------  -----------------------  -----------------------  -----------------------
\          gm      gds     ID/gds   gm      gds     ID/gds   gm      gds     ID/gds
=========  ======  ======  =======  ======  ======  =======  ======  ======  =======
in_b       2.13    8.48    14.7     1.73    7.74    16.2     2.50    9.49    13.1
tail       2.73    8.09    30.9     2.30    8.86    28.2     3.17    8.20    30.5
sink_b     3.57    39.2    6.37     2.75    26.2    9.53     4.49    55.0    4.55
ncas_b     4.39    7.66    32.6     3.36    8.29    30.2     5.58    7.28    34.3
top_b      2.71    19.1    13.1     2.28    17.8    14.1     3.14    24.2    10.3
pcas_b     2.73    5.72    43.7     2.31    5.98    41.8     3.17    6.08    41.1
=========  ======  ======  =======  ======  ======  =======  ======  ======  =======

The cascodes' sources sit at fb and pb, so their body effect adds to their gain. Their
gmbs, in uS, and their intrinsic gain (gm + gmbs) / gds are listed below.

=========  ===========  ======================  ===========  ======================
Corner     ncas gmbs    ncas (gm + gmbs)/gds    pcas gmbs    pcas (gm + gmbs)/gds
=========  ===========  ======================  ===========  ======================
tt         1.58         780                     0.795        616
ss_hot     1.20         550                     0.654        496
ff_cold    2.02         1045                    0.947        677
=========  ===========  ======================  ===========  ======================

12 Predicted gain and UGF
=========================

The signal current of both input halves reaches the output through the folded
cascode and the mirror, so the gain is gm1 x Rout with gm1 the gm of one side's eight
fingers. Rout is R_down in parallel with R_up, where R_down is the NMOS cascode's
(gm + gmbs)/gds over the conductance at fb (eight sink fingers and eight input
fingers) and R_up is the PMOS cascode's (gm + gmbs)/gds over that of the four top
fingers. The UGF is gm1 / (2 pi C_L) with C_L of Section 2. The predictions are
listed below.

=========  ==========  ==============  ============  ==============  =========  =========
Corner     gm1 (uS)    R_down (GOhm)   R_up (GOhm)   Rout (GOhm)     Gain (dB)  UGF (MHz)
=========  ==========  ==============  ============  ==============  =========  =========
tt         17.1        2.04            8.05          1.63            88.9       3.94
ss_hot     13.9        2.02            6.98          1.57            86.8       2.96
ff_cold    20.0        2.03            6.98          1.57            89.9       5.01
=========  ==========  ==============  ============  ==============  =========  =========

R_down sets Rout, and the sinks' gds dominates the conductance at fb. The gain at
ss_hot lies 10.8 dB above the 76 dB target. The UGF at ss_hot meets its 2 MHz limit
with more than the design margin, as Section 6 states.

The ac bench builds Cint and Cref from kit MIM units, so its load follows the cap
corner as C_L of Section 2 does. Before commit 7d43311 the bench held them at their
tt values, and the hand UGF on that load at ss_hot was 3.20 MHz.

13 Supply current budget
========================

The supply current is the sum of the branches below, the reference included.

==========================================  ============
Branch                                      Current (uA)
==========================================  ============
Reference (ibias into ref)                  0.5
vbp1 branch (vbp1_sink)                     0.5
vbn2 branch (vbn2_source)                   0.25
vbp2 branch (vbp2_sink)                     0.5
Tail                                        2.0
Top sources, two of 1.0                     2.0
Total                                       5.75
==========================================  ============

The total is 58 % of the 10 uA limit.

14 Device findings
==================

14.1 One instance a finger
--------------------------

finger_width.sp mirrors 0.5 uA in a diode of two fingers into a tail of eight at
ff_cold, with the tail's drain at 2.86 V, the tail node of points_ff_cold.sp. It
builds the mirror once with one instance a finger and once with one instance a device
(w = 4 um, nf = 2 for the diode and w = 16 um, nf = 8 for the tail). The results are
listed below.

=====================  ==============  ====================  ===================
Netlist form           Tail (uA)       Tail threshold (V)    Width bin (um)
=====================  ==============  ====================  ===================
one instance a finger  1.97            1.057                 1 to 3
one instance a device  1.30            1.085                 15 to 20
=====================  ==============  ====================  ===================

The kit's models choose their bin, and with it the threshold, from the instance's
total w. A lumped device therefore takes the model of a wide transistor rather than
that of the 2 um fingers that the layout draws, and the tail loses a third of its
current. The netlist writes one instance a finger, as Magic extracts them.

14.2 pfet lengths near 2 um
---------------------------

pmos_bins.sp holds pfet fingers at 0.25 uA and VSD = 1.8 V at ff_cold and prints
their impact-ionization (substrate) current, their gds, the slope of the substrate
current from VSD = 1.8 V to 1.9 V and the length bin that ngspice picks. The results
are listed below.

========  ===============  ===========  =========  ==========================
L (um)    Length bin (um)  isub/id      gds (nS)   d(isub)/dVSD (nS)
========  ===============  ===========  =========  ==========================
1.5       1 to 2           1.6e-5       18.2       0.060
1.75      1 to 2           6.1e-4       17.4       1.57
2         1 to 2           8.8e-3       16.6       16.0
3         2 to 4           9.6e-6       9.04       0.033
4         2 to 4           1.7e-7       5.77       0.0008
========  ===============  ===========  =========  ==========================

ngspice places L = 2 um in the bin from 1 um to 2 um, whose substrate current rises
steeply towards the top of the bin. At L = 2 um its slope is as large as the finger's
own gds. A PMOS cascode's substrate current flows between the output and its well,
so its slope loads the output directly, outside the cascode's gain. The ac bench
(``signoff sim signoff/chargeamp.toml ac --schematic --corner ff_cold``), run on a
schematic built with the fingers of pcas_a and pcas_b at L = 2 um and all else as in
the starting point, gave 66.3 dB, against 90.5 dB for the starting point
(``signoff sim signoff/chargeamp.toml ac --schematic``). The PMOS cascodes are
therefore at L = 4 um and the input pair at L = 1.5 um.

The input fingers at L = 1.5 um lie in the same bin. At ff_cold they run at
VSD = 2.62 V, where points_ff_cold.sp gives isub/id = 3.9e-3. That current flows
between the tail and fb, whose conductance the sinks' gds dominates, and the
schematic's gain at ff_cold lies above the prediction of Section 12, which leaves it
out. The NMOS cascodes at L = 2 um give isub/id = 2.7e-8 at ff_cold.

15 Comparison with the schematic
================================

The schematic of the starting point, simulated by
``signoff sim signoff/chargeamp.toml ac --schematic`` and
``signoff sim signoff/chargeamp.toml op --schematic`` while it was the design, gave
the figures below at tt, with the ratio of the hand prediction (Section 12 and
Section 13) to them.

====================  ===========  ========================
Figure at tt          Schematic    Hand / schematic
====================  ===========  ========================
DC gain               89.30 dB     0.95 (0.4 dB low)
UGF                   3.89 MHz     1.01
Supply current        5.79 uA      0.99
====================  ===========  ========================

The single-device prediction lies well inside the tolerances that the prediction
check of the hastesizer architecture (Section 4.4) allows the sizer, 1.25 times on
UGF and 3 dB on gain.
