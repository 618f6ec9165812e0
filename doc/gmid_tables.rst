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
accuracy. Every figure below was made on the tables that ``hastesizer tables`` built on
23 December 2026 for the grid of Section 2, unless a section names another run.

2 Sweep
=======

Each table holds one device at one process, one temperature and one finger width. The
corners of the limits file are tt (27 C), ss (125 C) and ff (-40 C), and their tables
are built at both finger widths of the specification, 2 um for the OTA's devices and
0.42 um for the switches. The switches' tables carry no noise, because a closed switch
sits below the grid and its noise is taken as kT/C by hand. The crossings of the
specification add tables of each process and temperature that no corner has, at 2 um
only and without noise (Section 3). A crossing that shares its process and temperature
with a corner reads that corner's tables.

The tables of the default specification are listed below. Each row holds both devices,
so the twenty tables are six with noise and fourteen without.

=======  ===========  ==============  ==============  ===============================
Process  Temperature  Finger widths   Noise           Corners and crossings
=======  ===========  ==============  ==============  ===============================
tt       27 C         2 um, 0.42 um   at 2 um only    tt
ss       125 C        2 um, 0.42 um   at 2 um only    ss_hot, ss_cap_low
ff       -40 C        2 um, 0.42 um   at 2 um only    ff_cold, ff_cap_high
ss       -40 C        2 um            no              ss_cold
ff       125 C        2 um            no              ff_hot
sf       27 C         2 um            no              sf
fs       27 C         2 um            no              fs
=======  ===========  ==============  ==============  ===============================

The grid is listed below. Every voltage is a magnitude referred to the source, for
both devices.

==========  ==================================================================
Axis        Points
==========  ==================================================================
L           0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6 and 20 um
VGS         0 V to 3.6 V in 25 mV steps
VDS         0.025 V to 0.6 V in 25 mV steps, then 0.7 V to 3.6 V in 0.1 V steps
VSB         0 V to 1 V in 0.25 V steps
Noise VDS   0.025, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6 and 3.2 V
==========  ==================================================================

This makes 391,500 points a table, and 58,000 points of the noise densities. The length of 20 um serves the nfet and pfet
diodes of the bias network. A lookup between 6 um and 20 um interpolates linearly in L
across that one wide step, which is coarse, so the sizer looks up only lengths of the
grid. A comparison with direct ngspice operating points on 23 December 2026, at ss
with 2 um fingers, VDS = 1 V, VSB = 0 V, L of 8, 10, 13 and 16 um and four values of
VGS from 0.61 V to 1.51 V, found id and gm up to 21 % high and gds up to 53 % high
there. At L = 20 um the same points agreed within 0.3 %.

One ngspice process runs each table on one thread, in its own folder under
``build/tables/run/``. The operating points come from nested ``dc`` sweeps of eleven
fingers sharing their terminals. Ten of them, one a length, carry the drain and source
diffusion of a middle finger of a drawn row, half of a shared stripe on each side. The
eleventh carries an end stripe whole on each side and gives the junctions of a row's
ends, which do not depend on the length. The diffusion comes from the same function
and rule table that draw the device, and the sweep deck holds it, so the table's key
of Section 3 changes with the drawn geometry. The noise densities need one ``noise``
run a point, because ngspice has no noise sweep over bias. They are therefore run on a
sub-grid of every L, VGS and VSB of the grid and eight VDS points in octaves, 5,800 runs
a table in place of 39,150. At a fixed VGS the noise changes with VSB as the current
does, so VSB keeps its five points, while across VDS it changes slowly, and the two
lowest points cover the bias chain's triode devices.

The saved quantities are listed below. They are those of one finger. The capacitances
are terminal capacitances, each with the other terminals held, as an ac run at the
terminals measures them. ngspice's BSIM4 reports the intrinsic parts (cgg, cgs, cgd,
cdd, css, cdg, cds), the overlaps (cgso, cgdo, cgbo) and the junctions (capbd, capbs)
at each operating point of the ``dc`` sweep, and the table holds their sums.

==========  =======  =============================================================
Quantity    Unit     Meaning
==========  =======  =============================================================
id          A        drain current
gm          S        transconductance
gds         S        output conductance
gmbs        S        body transconductance
vth         V        threshold voltage
vdsat       V        saturation voltage
cgg         F        gate capacitance, cgg + cgso + cgdo + cgbo
cgs         F        gate-to-source capacitance, positive, cgs + cgso
cgd         F        gate-to-drain capacitance, positive, cgd + cgdo
cdd         F        drain capacitance, cdd + cgdo + capbd
css         F        source capacitance, css + cgso + capbs
cdg         F        pull of the drain charge by the gate, positive, cdg + cgdo
cds         F        pull of the drain charge by the source, intrinsic only
cjd         F        drain junction of a middle finger, capbd
cjs         F        source junction of a middle finger, capbs
cjd_end     F        drain junction of an end stripe, the eleventh finger's capbd
cjs_end     F        source junction of an end stripe, the eleventh finger's capbs
sth         A2/Hz    white drain-current noise density, every generator of the device
sfl         A2/Hz    flicker drain-current noise density at 1 Hz
==========  =======  =============================================================

Tables of format 2 held the intrinsic cgg, cgs, cgd and cdd alone, and their fingers
had no diffusion. The move is listed below for one nfet finger at tt, L = 4 um,
VGS = 1.2 V, VDS = 1.5 V and VSB = 0 V. The ac figures come from one ngspice run that
drives the finger's drain at 1 MHz and reads the gate's and the drain's currents,
made on 23 December 2026 by ``test_terminal_capacitances_match_an_ac_run``, which
holds the table within 5 % of the ac run.

========  =====================  ===================  ===========
Quantity  Format 2, intrinsic    Format 3, terminal   ac run
========  =====================  ===================  ===========
cgd       -0.0047 fF             0.611 fF             0.611 fF
cdd       0.0059 fF              0.845 fF             0.844 fF
========  =====================  ===================  ===========

The noise densities are read at 1 Hz and 1 MHz at the drain, through an ideal drain
source. The white density is the 1 MHz density less the flicker part, and the flicker
density is the 1 Hz density less the white one. The kit's thermal noise turns negative
in deep triode, where ngspice gives NaN. This happens at L = 0.5 um with VDS up to
0.1 V and VGS above 3.3 V, and a lookup of a noise density there raises
``SizingError``.

3 Files and reuse
=================

Each table is stored as ``build/tables/DEVICE_PROCESS_TEMP_WIDTH.npz``. TEMP is the
temperature in degrees Celsius followed by ``c``, with a minus sign written ``m``.
WIDTH is the finger width in micrometres followed by ``um``, with the decimal point
written ``p``. Examples are ``nfet_ss_125c_2um.npz`` and ``pfet_ff_m40c_0p42um.npz``.

A table is an uncompressed ``.npz`` of table format 6, which adds the noise VDS. Its arrays are mapped from the
file when it is opened, so a sizing run reads only the pages that its lookups touch,
and a table of an older format, or one whose arrays are compressed, is refused and
rebuilt. A table's key is a hash of the sweep deck, which holds the grid, the process,
the temperature, the finger width and the noise runs, and of every model file that
the kit's library section includes. ``hastesizer tables`` reads the stored key and
format alone, reuses a table whose key matches and rebuilds every other one. ``hastesizer lookup`` and ``hastesizer ceiling`` refuse
a table whose key does not match, so a lookup never reads a table of other models or
another grid.

The tables of the crossings serve operating points and saturation only. Their decks
leave out the noise runs, which take most of a table's time, so their keys differ from
those of tables with noise. Such a table stores a flag that it holds no noise, and a
lookup of sth or sfl in it raises ``SizingError``. A table whose flag says that it
holds noise but that lacks a noise density is refused as unreadable.

4 Lookups
=========

A lookup blends the eight neighbouring grid points in L, VSB and VDS, and then
interpolates along VGS. The quantities id, gm, gds and the noise densities are
blended in their logarithm, and the others straight. gds falls tenfold across the
first 0.3 V of VDS, and id and gm grow exponentially with VGS in weak inversion, so a
straight blend would overstate them between grid points. A request outside the grid
raises ``SizingError`` naming the device, the process, the temperature and the
quantity. Nothing is extrapolated. The noise densities are blended between the points
of their sub-grid in the same way, so a noise lookup above 3.2 V of VDS raises, and
noise is looked up apart from the other quantities.

gm/ID is inverted only on the branch from its peak towards strong inversion, over the
points whose current is at least 100 times the leakage floor. The floor is the least
current of the curve, but never below 1 pA a finger. At 27 C and -40 C the least
current is a few femtoamperes, and the model's deep subthreshold there reaches gm/ID
of 30 and more at currents that no design uses. The ceiling is the gm/ID at the peak
of that branch. A request above it, or below the branch's lowest gm/ID at VGS = 3.6 V,
raises ``SizingError``.

A drain current is inverted to VGS on the rising branch of id, where id grows
monotonically with VGS. The inversion blends id in its logarithm, as a lookup does, so
a lookup of id at the VGS found returns the requested current. The same leakage floor
applies. A current below 100 times the floor, or above the table's largest current at
that L, VDS and VSB, raises ``SizingError``.

5 Ceilings
==========

The ceilings below are those of a 2 um finger at VDS = 1 V and VSB = 0 V, printed by
``hastesizer ceiling``.

=======  =======  ========  ======  ======  ======  ======  =======
Device   Corner   L 0.5 um  L 1 um  L 2 um  L 4 um  L 6 um  L 20 um
=======  =======  ========  ======  ======  ======  ======  =======
nfet     tt       17.0      18.3    18.4    18.2    19.0    20.0
nfet     ss_hot   12.9      13.8    13.8    17.9    18.5    18.4
nfet     ff_cold  21.9      23.5    23.6    23.4    23.1    23.0
pfet     tt       22.1      21.8    23.7    21.1    21.0    20.3
pfet     ss_hot   16.6      16.5    17.9    15.9    15.9    15.5
pfet     ff_cold  28.3      28.0    29.9    26.7    26.7    25.8
=======  =======  ========  ======  ======  ======  ======  =======

The design review of the plan found 13.8 for the nfet at ss, 125 C, L = 1 um, and 16.7 and 18.4
for the pfet at L = 1 um and 2 um. The nfet's figure agrees. The pfet's figures lie
0.2 and 0.5 lower, because the floor of 1 pA cuts the pfet's branch at 100 pA a
finger, where its gm/ID is still rising. The nfet at ss reaches higher ceilings at
L = 4 um and 6 um, where its subthreshold slope is steeper, and these lie at the
100 pA edge too.

``make lookups`` prints the input pair's point of the sizing plan, a pfet finger at
L = 2 um, gm/ID = 14, VDS = 1.5 V and VSB = 0 V, at each corner of the limits file.
The values are listed below.

=======  ========  ===========  ===========  ========  ========
Corner   VGS (V)   ID (nA)      gds (nS)     vth (V)   cgg (fF)
=======  ========  ===========  ===========  ========  ========
tt       1.049     220.5        13.94        0.975     5.65
ss_hot   0.856     83.9         5.72         0.827     5.23
ff_cold  1.155     371.6        23.48        1.064     6.00
=======  ========  ===========  ===========  ========  ========

6 Accuracy
==========

The unit tests compare a lookup with a direct ngspice operating point and noise run
of the same finger at ss, L = 3 um, at VDS = 0.3 V and between grid points at
VDS = 0.3125 V, with VGS between grid points. There, id, gm, gds, vth, cgg and both
noise densities agree within 2 %. Those tests read the small table of
``tests/cases/``, which holds noise at every VDS of its grid.

``test_noise_off_the_sub_grid_against_operating_point`` looks up the noise densities of
the default nfet table at ss, 125 C, L = 3 um, VDS = 1.2 V and VSB = 0.375 V, between
the points of the sub-grid in both VDS and VSB, at the VGS of gm/ID = 14, 0.535 V, in
moderate inversion. Run at commit 449ca67, it found sth
2.868e-28 A2/Hz against 2.816e-28 A2/Hz from a direct ``noise`` run, 1.8 % high, and sfl
5.048e-26 A2/Hz against 4.987e-26 A2/Hz, 1.2 % high, inside its 5 %.
``test_noise_of_every_device_of_the_sized_ota`` looks up both densities of every
device of the sized OTA at the three corners, the bias chain's triode devices
included, and finds each one.

A wider comparison, ``doc/gmid_tables/accuracy.py``, draws 300 points at random (seed
1) over L of 0.5 um to 6 um, VGS of 0.3 V to 2 V, VDS of 0.1 V to 3.3 V and VSB of
0 V to 1 V, and runs them as one ngspice operating point at ss with 2 um fingers. It
stops at 6 um, so the length of 20 um is not part of it. The errors of the lookups
are listed below, in percent.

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

The command ``hastesizer tables specs/humidity_frontend.toml --jobs 2``, run on two
cores with an empty output folder at commit 449ca67, built the twenty tables of format
6 in 145 s. A 2 um table with noise took one ngspice process 25 s to 33 s, and a
table without noise 8 s to 9 s. In the CI rehearsal of commit b37259d, the last with
noise on the whole grid and on the switches' tables, ``make tables`` took 862 s on two
cores. The sections below describe earlier builds.

The command ``hastesizer tables specs/humidity_frontend.toml --jobs 6``, run on six
of the eight cores of the project's build machine on 23 December 2026, built the
twenty tables in 202 s. In that
run a 2 um table with noise took one ngspice process 96 s to 107 s, nearly all of it in
the noise runs, and a 2 um table without noise took 7 s to 8 s. That run's grid began
VDS at 0.05 V, one point fewer than the grid of Section 2.

The same command with ``--jobs 2`` and an empty output folder, run on the grid of
Section 2 on the same machine and day while it carried other work, built the twenty
tables in 653 s. A table with noise
took 95 s to 117 s there, and one without noise 8 s to 9 s. A second run reuses every
table in about 3 s.

Tables of format 3, with the eleventh finger and the saved overlaps and junctions,
took 242 s for the twenty with ``--jobs 6`` on the same machine on 23 December 2026.
