.. ------------------------------------------------------------------------------
.. gmid_tables.rst    gm/ID tables of the thick-oxide devices
.. ------------------------------------------------------------------------------

=========================================
gm/ID tables of the thick-oxide devices
=========================================

1 Scope
=======

hastesizer builds its own gm/ID tables of ``sky130_fd_pr__nfet_g5v0d10v5`` and
``sky130_fd_pr__pfet_g5v0d10v5`` from batch ngspice runs, and the sizer reads every
device figure from them. This report describes the sweep, the lookups and their
accuracy. Every figure below was made on the tables that ``hastesizer tables`` built
at commit 14c26d6, unless a section names another run.

2 Sweep
=======

Each table holds one device, one process and one finger width. The processes and
their temperatures are those of the corners in the limits file, so there are tables
at tt (27 C), ss (125 C) and ff (-40 C). The finger widths are those of the
specification, 2 um for the OTA's devices and 0.42 um for the switches. Both devices
at three processes and two widths make twelve tables.

The grid is listed below. Every voltage is a magnitude referred to the source, for
both devices.

==========  ==================================================================
Axis        Points
==========  ==================================================================
L           0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4 and 6 um
VGS         0 V to 3.6 V in 25 mV steps
VDS         0.05 V to 0.6 V in 25 mV steps, then 0.7 V to 3.6 V in 0.1 V steps
VSB         0 V to 1 V in 0.25 V steps
==========  ==================================================================

This makes 345,825 points a table. One ngspice process runs each table on one thread,
in its own folder under ``build/tables/run/``. The operating points come from nested
``dc`` sweeps of nine fingers, one a length, sharing their terminals. The noise
densities need one ``noise`` run a point, because ngspice has no noise sweep over
bias.

The saved quantities are listed below. They are those of one finger.

==========  =======  =============================================================
Quantity    Unit     Meaning
==========  =======  =============================================================
id          A        drain current
gm          S        transconductance
gds         S        output conductance
gmbs        S        body transconductance
vth         V        threshold voltage
vdsat       V        saturation voltage
cgg         F        gate capacitance
cgs         F        gate-to-source capacitance, positive
cgd         F        gate-to-drain capacitance, positive
cdd         F        drain capacitance of the channel, without the junction
sth         A2/Hz    white drain-current noise density, every generator of the device
sfl         A2/Hz    flicker drain-current noise density at 1 Hz
==========  =======  =============================================================

The noise densities are read at 1 Hz and 1 MHz at the drain, through an ideal drain
source. The white density is the 1 MHz density less the flicker part, and the flicker
density is the 1 Hz density less the white one. The kit's thermal noise turns negative
in deep triode, where ngspice gives NaN. This happens at L = 0.5 um with VDS up to
0.1 V and VGS above 3.3 V, and a lookup of a noise density there raises
``SizingError``.

3 Files and reuse
=================

Each table is stored as ``build/tables/DEVICE_PROCESS_WIDTH.npz``, for example
``nfet_ss_2um.npz``. Its key is a hash of the sweep deck, which holds the grid, the
process, the temperature and the finger width, and of every model file that the
kit's library section includes. ``hastesizer tables`` reuses a table whose key
matches and rebuilds every other one. ``hastesizer lookup`` and ``hastesizer
ceiling`` refuse a table whose key does not match, so a lookup never reads a table of
other models or another grid.

4 Lookups
=========

A lookup blends the eight neighbouring grid points in L, VSB and VDS, and then
interpolates along VGS. The quantities id, gm, gds and the noise densities are
blended in their logarithm, and the others straight. gds falls tenfold across the
first 0.3 V of VDS, and id and gm grow exponentially with VGS in weak inversion, so a
straight blend would overstate them between grid points. A request outside the grid
raises ``SizingError`` naming the device, the process and the quantity. Nothing is
extrapolated.

gm/ID is inverted only on the branch from its peak towards strong inversion, over the
points whose current is at least 100 times the leakage floor. The floor is the least
current of the curve, but never below 1 pA a finger. At 27 C and -40 C the least
current is a few femtoamperes, and the model's deep subthreshold there reaches gm/ID
of 30 and more at currents that no design uses. The ceiling is the gm/ID at the peak
of that branch. A request above it, or below the branch's lowest gm/ID at VGS = 3.6 V,
raises ``SizingError``.

5 Ceilings
==========

The ceilings below are those of a 2 um finger at VDS = 1 V and VSB = 0 V, printed by
``hastesizer ceiling``.

=======  =======  ========  ======  ======  ======  ======
Device   Process  L 0.5 um  L 1 um  L 2 um  L 4 um  L 6 um
=======  =======  ========  ======  ======  ======  ======
nfet     tt       17.0      18.3    18.4    18.2    19.0
nfet     ss       12.9      13.8    13.8    17.9    18.5
nfet     ff       21.9      23.5    23.6    23.4    23.1
pfet     tt       22.1      21.8    23.7    21.1    21.0
pfet     ss       16.6      16.5    17.9    15.9    15.9
pfet     ff       28.3      28.0    29.9    26.7    26.7
=======  =======  ========  ======  ======  ======  ======

The design review of the plan found 13.8 for the nfet at ss, 125 C, L = 1 um, and 16.7 and 18.4
for the pfet at L = 1 um and 2 um. The nfet's figure agrees. The pfet's figures lie
0.2 and 0.5 lower, because the floor of 1 pA cuts the pfet's branch at 100 pA a
finger, where its gm/ID is still rising. The nfet at ss reaches higher ceilings at
L = 4 um and 6 um, where its subthreshold slope is steeper, and these lie at the
100 pA edge too.

``make lookups`` prints the input pair's point of the sizing plan, a pfet finger at
L = 2 um, gm/ID = 14, VDS = 1.5 V and VSB = 0 V, at each process. The values are
listed below.

=======  ========  ===========  ===========  ========  ========
Process  VGS (V)   ID (nA)      gds (nS)     vth (V)   cgg (fF)
=======  ========  ===========  ===========  ========  ========
tt       1.049     220.5        13.94        0.975     5.65
ss       0.856     83.9         5.72         0.827     5.23
ff       1.155     371.6        23.48        1.064     6.00
=======  ========  ===========  ===========  ========  ========

6 Accuracy
==========

The unit tests compare a lookup with a direct ngspice operating point and noise run
of the same finger at ss, L = 3 um, at VDS = 0.3 V and between grid points at
VDS = 0.3125 V, with VGS between grid points. There, id, gm, gds, vth, cgg and both
noise densities agree within 2 %.

A wider comparison, ``doc/gmid_tables/accuracy.py``, draws 300 points at random (seed
1) over L of 0.5 um to 6 um, VGS of 0.3 V to 2 V, VDS of 0.1 V to 3.3 V and VSB of
0 V to 1 V, and runs them as one ngspice operating point at ss with 2 um fingers. The
errors of the lookups are listed below, in percent.

======  ===========  ======  ========  ======  =======  =======
Device  L (um)       Points  Quantity  Median  90th     Largest
======  ===========  ======  ========  ======  =======  =======
nfet    0.5 to 1     22      id        2.81    5.31     8.62
nfet    0.5 to 1     22      gm        1.55    5.33     8.73
nfet    0.5 to 1     22      gds       4.34    7.64     8.43
nfet    1 to 6       278     id        1.05    2.17     8.96
nfet    1 to 6       278     gm        1.17    2.28     7.42
nfet    1 to 6       278     gds       1.89    3.89     20.15
pfet    0.5 to 1     22      id        5.38    15.83    23.40
pfet    0.5 to 1     22      gm        3.90    15.30    22.43
pfet    0.5 to 1     22      gds       9.90    24.85    30.30
pfet    1 to 6       278     id        1.51    3.11     10.62
pfet    1 to 6       278     gm        1.28    2.87     9.89
pfet    1 to 6       278     gds       2.43    5.78     12.30
======  ===========  ======  ========  ======  =======  =======

The largest errors lie in weak inversion between grid points in L below 1 um, where
vth rolls off steeply with L, and between the 0.25 V steps of VSB. A lookup at
L = 3 um, VDS = 0.3 V and VSB = 0.125 V in moderate inversion is 2.6 % low on id
and 5 % low on gm. The
test of that point, ``test_lookup_between_vsb_points``, stays in the suite as a
listed miss. Lookups at lengths and VSB on the grid are free of both errors.

7 Build time
============

Each table takes one ngspice process about 80 s to 95 s, nearly all of it in the noise
runs. The CI run prints the total on its line ``tables: all 12 ready in``. A rehearsal
of the CI run on a clean clone of commit 14c26d6, held to two cores with ``taskset``,
built the twelve tables in 526 s, and ``make`` and ``make test`` together took 594 s.
A second ``make`` reuses every table in about 2 s.
