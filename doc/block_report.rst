.. ------------------------------------------------------------------------------
.. block_report.rst    The integrator block on its schematic
.. ------------------------------------------------------------------------------

==============================================
The integrator block chargeamp on its schematic
==============================================

1 Scope
=======

This report describes the integrator stage ``chargeamp`` as ``hastesizer build``
writes it for the default specification, and gives the figures of its benches at the
three corners and on 30 mismatch samples. The block has no layout yet. Its benches run
on the block's schematic with the extracted ``chargeamp_ota`` inside it, so every row
of the block stays open in the pending list until the layout exists.

Unless a section says otherwise, the figures were measured by
``signoff run -v signoff/chargeamp.toml`` at commit 3aafba8 on an 8-core machine, in
3 min 7 s, after ``make``. Later commits of the same change touched only documents.
The figures of the offset row were measured by the same command at commit c3c81f1 on 6
cores, in 4 min 9 s.

2 Cells
=======

The block's schematic holds one subcircuit a cell. The cells are listed below.

===================  ==========================================================
Cell                 Content
===================  ==========================================================
chargeamp_ota        The sized folded-cascode OTA
chargeamp_switch     Transmission gate of two 0.42/0.5 um fingers a device, the
                     held net on the shared middle diffusion, and a one-finger
                     dummy a device on the held net, gated by the complement
chargeamp_reset      Transmission gate of one 0.42/0.5 um finger a device
chargeamp_phase      Phase buffer: two inverters for the phase, a pass gate and
                     one inverter for its complement
chargeamp_driver     Plate driver: two inverters of 0.42/0.5 um fingers, the
                     second of two nfet and five pfet fingers
chargeamp            The block: the cells above, two plate resistors, Cref (two
                     MIM units) and Cint (six MIM units), with ``sum`` on the
                     units' capm plates
===================  ==========================================================

The sample switch connects ``out`` to ``sum`` and holds ``sum``. The transfer switch
connects ``out`` to ``cint_top`` and holds ``cint_top``. Four phase buffers make
``sample``, ``transfer``, ``plate`` and ``reset`` with their complements. The sensor
plate driver takes ``plate`` and the Cref plate driver takes ``plate_bar``, so both
plates are driven by the same cell from the two outputs of one buffer.

2.1 Plate resistors
-------------------

Each plate driver feeds its plate through a kit poly resistor, sized by the tool so
that the larger plate has a time constant of 77.4 ns at tt, and drawn at least 15 um
long. For the default specification it is sky130_fd_pr__res_xhigh_po_0p35 of
l = 17.5 um, 129 kOhm at tt. At the start of a swap both plates then draw the same
current whatever their loads and the drivers' n/p strength, so the summing node moves
only towards the net kick.

The resistors were chosen by runs of the settle and transfer benches on the schematic
during this change, which are not kept. Without them, the driver that switched first
kicked ``sum`` and ``out`` by about 0.45 V for some nanoseconds, out of the sized range
at tt and ss_hot, and the lead changed sides with the drivers' sizes and the corner.
With 50 kOhm the kit's resistor model ran away numerically at ff_cold. With 30 kOhm
and with 60 kOhm the plates moved fast enough to lift the floating ``cint_top`` in the
sample phase, and the charge error reached -0.59 % at ss_hot with 60 kOhm.

The resistors also shape the transfer loop. Above 1 / (2 pi R C), about 2.5 MHz, a
plate no longer holds its side of the sensor or of Cref at AC ground, so the feedback
factor rises towards Cint / (Cint + Cp) and the loop crosses higher than the OTA alone
would in the same network.

3 Benches
=========

The benches of the block are command benches in ``benches/``. Each runs its deck body
through ``benches/runner.py``, which adds the models, the cells and the corner's sized
output range from ``build/predictions.json``. Every bench that moves ``out`` ends with
an ngspice error when ``out`` leaves that range. The benches are listed below.

================  =================================================================
Bench             Method
================  =================================================================
loop              Transfer phase held; the gates of the 16 input fingers on ``sum``
                  moved to a new net, and Tian's probe between the two; DC through
                  1e13 H from ``out`` to ``sum``; sweep from 1 Hz
loop_network      The OTA cell in a network of kit MIM units, the sensor at C0 and
                  the block's plate resistors, with no switches, probed the same way
settle            Two sample phases, then a transfer stretched to 20 us, with
                  ``cint_top`` preset to VCM -/+ VDD/6; settled line fitted from
                  10 us to 20 us; dC of -100 fF and +100 fF
transfer          One sample phase, one transfer and the next sample phase, with the
                  same preset; 0 V sources between ``sum`` and the sensor, and
                  between each plate net and every capacitor that joins it to
                  ``sum``; dC of -100 fF and +100 fF
psrr              The OTA as a follower loaded by the integrator load, AC on vdd
offset            A reset and four cycles at dC = 0, then a second reset and four
                  cycles at dC = +50 fF, in one sample through ``alterparam`` and
                  ``reset``; the sensor at the sizer's Cref at tt
================  =================================================================

The transfer bench takes the charge that the sensor and Cref deliver into ``sum``
from the end of the sample phase to the end of the transfer, and the charge moved
onto Cint from the end of the first sample phase to the end of the next. Its row
figure compares the charge moved onto Cint with (Csen - Cref) x VDD, where Cref is the
run's own: the charge that Cref delivered over the voltage moved across it in the same
window. A mismatch sample's own Cref then counts in the reference, while a plate that
does not finish its swing lowers the delivered charge and not the reference, and shows
as error. The bench runs at a maximum step of 1 ns, at which its Cref at tt lies within
0.02 fF of the kit's model. The second
window holds the transfer switch's charge when it opens on the held plate. Its range
guard ends where ``phi_t`` falls, because from then on ``out`` is cut off from Cint
and the switch's charge on ``out``'s own capacitance, 25 mV at tt, is no output of the
integrator.

4 Results at the corners
========================

The figures of the block's rows and of the stretch row psrr at the three corners are
listed below. Where a bench runs at dC = -100 fF and +100 fF, the worse figure is
given.

===================================  ========  ========  ========  ==============
Figure                               tt        ss_hot    ff_cold   Limit
===================================  ========  ========  ========  ==============
Transfer-loop PM (deg)               111.1     114.6     109.5     >= 60
Transfer-loop crossover (MHz)        5.43      3.67      6.60
Settling time (us)                   1.20      1.50      1.02      <= 2.5
Output drift (uV/us)                 0.0006    7.11      0.0005    <= 30
Charge error, the row (%)            -0.151    -0.298    -0.129    -0.5 to 0.5
Charge error, delivered (%)          -0.140    -0.210    -0.167
Charge error, nominal Cref (%)       -0.134    -0.189    -0.156
Cref of the run (fF)                 499.95    566.94    437.43
PSRR at 1 kHz (dB)                   91.1      88.9      91.5      >= 60
===================================  ========  ========  ========  ==============

Settling is measured from the rising edge of ``phi_t``, and the worst figure leaves
0.95 us of the 2.45 us transfer phase. The drift at ss_hot is the switches' junction
leakage at 125 C charging ``sum`` through the loop.

The row's charge error at ss_hot, -0.298 % at dC = +100 fF, is 0.30 fC of the 99.17 fC
that (Csen - Cref) x VDD gives. Of it, 0.09 fC is charge that the plates did not
deliver in the transfer phase and 0.21 fC is charge that the switches left on the
held plates. The same bench at a maximum step of 0.5 ns read -0.24 %, so the figure
carries about 0.06 % of step error.

On 30 mismatch samples at tt, the phase margin lies between 99.9 deg and 116.4 deg,
and the row's charge error between -0.163 % and 0.017 %.

4.1 Offset
----------

The offset bench reads the mean output step per cycle from the second to the fourth
transfer after each reset. Its gain g is the step at dC = +50 fF less the step at
dC = 0, over 50 fF, and ``c_offset_ff`` is the step at dC = 0 over g. The sensor sits at
the sizer's Cref at tt, 499.97 fF, so the figure holds the amplifier's residual offset
and Cref's mismatch against a perfect sensor. The bench lets ngspice choose its step,
up to 20 ns, between the phase edges. It took 166 s of one core for the 30 samples of
the run, 5.5 s a sample. Its figures on the 30 samples at tt are listed below.

======================================  ====================
Figure                                  30 samples at tt
======================================  ====================
c_offset_ff (fF)                        -0.239 to 0.331
c_offset_ff, sigma (fF)                 0.112
Mean and 3 sigma, the row (fF)          -0.355 to 0.317
g (mV/fF)                               -2.2005 to -2.1989
out (V)                                 1.189 to 1.705
======================================  ====================

The row takes the larger end, 0.355 fF, against its limit of 5 fF. ``out`` stays within
0.46 V of VCM, inside the sized range.

5 Faults
========

The fault entries tail_quarter_ugf and tail_quarter_settling plant a sizer that draws
the tail at a quarter of its fingers. The same run caught both; the settling row rose
to 3.49 us at ss_hot on the schematic. The fault startup_removed was caught at all
three corners, each reading the forced run's whole length of 110 us.

6 Second figures and hand checks
================================

6.1 Transfer loop
-----------------

The loop_network bench gives the second figure of the transfer loop, from the
extracted OTA cell in a network built in the bench. It was run by
``signoff sim signoff/chargeamp.toml loop_network --corner CORNER --samples 0`` at
commit 3aafba8. The two figures are compared below.

=====================  ========  ========  ========
Phase margin (deg)     tt        ss_hot    ff_cold
=====================  ========  ========  ========
loop, block            111.1     114.6     109.5
loop_network           112.7     116.4     110.6
=====================  ========  ========  ========

They agree within 5 deg at tt, as the hastesizer architecture, Section 3.2, asks. The
block's loop holds the transfer switch, which the network leaves out; the plan puts
its cost near 1 deg. The test ``test_loop_bench_agrees_with_the_network_at_tt``
repeats the comparison at tt in every CI run.

6.2 Settling
------------

The settle bench's band at tt is 0.1 % of a step of 220.0 mV. By hand the step is
(C0 + dC - Cref) x VDD / Cint = 100 fF x 3.3 V / 1.5 pF = 220.0 mV, with the kit's
250.0 fF unit at tt. The bench printed steps of 219.9 mV and -220.0 mV. The second
simulation of the settle deck recorded at commit fa2be8f, at a 0.5 ns maximum step
and reltol = 1e-5, was not repeated for this design.

6.3 Charge
----------

The reference charge (Csen - Cref) x VDD of the transfer bench at tt and
dC = +100 fF is 330.16 fC. By hand, the kit's MIM model at tt gives a unit of
2 fF/um2 on the drawn side of 11.03 um plus 0.15 um, 249.985 fF, so
(600 fF - 2 x 249.985 fF) x 3.3 V = 330.10 fC. They agree within 0.06 fC, and the test
``test_default_block_inside_and_plate_metal_leaves_it_unchanged`` holds them within
0.2 fC in every CI run. The same test adds 1.6 fF beside a Cref unit and beside a Cint
unit, as the plates' metals lie on an extracted block, and finds the row's figure
unchanged within 0.02 %. ``test_slowed_plates_fail_the_row`` lengthens both plate
resistors to 140 um at ss_hot and finds the row's figure past -0.5 %.

6.4 Offset
----------

The offset bench's gain at tt without mismatch was -2.19971 mV/fF in
``test_offset_gain_against_the_kit_capacitors``, run at commit c3c81f1. By hand it is
-VDD / Cint = -3.3 V / (6 x 249.985 fF) = -2.20013 mV/fF, with the kit's MIM unit at
tt of 2 fF/um2 on the drawn side of 11.03 um plus 0.15 um. They agree within 0.02 %,
and the test holds them within 0.5 % in every CI run.

The second simulation of the offset takes the mismatch sample of seed 7 and finds by
bisection the dC at which the mean step of the bench's first half crosses zero. It
reads only the sign of the step, in runs of the first half of the bench, each with its
own sensor, down to 0.01 fF. The bench gave -0.3320 fF for the sample, and the crossing
lay at +0.3320 fF, where the sensor cancels the offset. They agree within the 10 % or
0.05 fF of ``test_offset_of_a_sample_against_its_zero_crossing``, which ran them at
commit c3c81f1 and runs them in every CI run.

7 Predictions against the benches
=================================

7.1 Transfer loop and settling
------------------------------

The sizer predicts the block's transfer loop with the plate resistors in the feedback
network, and its settling as the plate delay, the plates' exponential tails and the
OTA's own slewing and linear settling. The predictions of commit 3aafba8 are compared
with the benches of the same run below.

===================================  ========  ========  ========
Figure                               tt        ss_hot    ff_cold
===================================  ========  ========  ========
Block loop PM, predicted (deg)       118.5     124.7     115.9
Block loop PM, bench (deg)           111.1     114.6     109.5
Block loop crossover, predicted      7.40      4.46      9.13
Block loop crossover, bench (MHz)    5.43      3.67      6.60
Block settling, predicted (us)       1.47      1.78      1.33
Block settling, bench (us)           1.20      1.50      1.02
===================================  ========  ========  ========

The bench runs the extracted OTA inside the block's schematic, and the prediction
holds no wiring on the OTA's inner nodes, so it lies 6 deg to 10 deg above the bench
and its crossover 21 % to 38 % above. The prediction check holds it within 3 deg of
the schematic OTA in the same network. The settling prediction is 19 % to 30 % above
the bench, because it adds the plates' tails to the OTA's settling, while in the block
the two overlap.

7.2 What the plate resistors cost
---------------------------------

The study ``doc/block_report/plate_study.py`` ran the block's benches on its
schematic, with the schematic OTA, at commit 3aafba8. The transfer loop with each plate
resistor replaced by 1 Ohm is compared below with the loop as drawn.

====================================  ========  ========  ========
Transfer loop, schematic OTA          tt        ss_hot    ff_cold
====================================  ========  ========  ========
PM, plate resistors shorted (deg)     83.1      84.0      82.3
Crossover, shorted (MHz)              2.59      1.95      3.27
PM, as drawn (deg)                    112.5     122.0     110.7
Crossover, as drawn (MHz)             9.61      5.79      11.67
====================================  ========  ========  ========

Above about 2.5 MHz the resistors lift the plates off AC ground, so the loop crosses
three to four times higher and with 28 deg to 38 deg more margin. That margin does not
speed the output. With the plates held still and the charge of dC = +100 fF at tt,
330 fC, brought into ``sum`` by an ideal capacitor over 100 ns, the settle bench reads
1.11 us with the resistors and 0.70 us with them shorted. The resistors therefore cost
about 0.41 us of settling, which the settling row's 2.5 us and the phase's 2.45 us
still hold. A kick of 1 ns lifted ``out`` to 3.32 V through Cint, past the sized
range, with the resistors in place.

7.3 Offset budget
-----------------

The sizer predicts the residual offset at tt from the kit's mismatch coefficients,
which ngspice reads from the models: the MIM unit's relative sigma of 4.7e-3 over the
root of its area, and the thick-oxide VTH sigma of 8.2 mV um (nfet) and 12 mV um (pfet)
over the root of the gate area. Its terms, as commit c3c81f1 writes them to
``build/predictions.json``, are listed below.

======================================  ====================
Term                                    Predicted
======================================  ====================
OTA input offset, sigma                 4.06 mV
Left after auto-zero, sigma             135 nV
Finite gain, sigma                      0.0001 fF
Switch injection, sigma                 0.0073 fF
Cref against C0, sigma                  0.149 fF
Mean                                    0 fF
Mean and 3 sigma                        0.446 fF
======================================  ====================

The finite gain's term counts what auto-zero leaves of the input offset, Vos / (1 + A),
times the summing node's capacitance, as if it did not cancel between the phases. The
injection has no mean, since each dummy takes back the half that its pass fingers give
the held side. Its sigma is each finger's gate capacitance times its VTH mismatch, an
upper estimate, since the gate capacitance holds the overlaps. Cref's two units carry
nearly all of the budget.

The predicted 0.446 fF lies 1.26 times above the 0.355 fF of the 30 samples. The budget
and the bench may differ by a factor of 2 either way, since 30 samples give sigma to
about 13 % and the budget counts its small terms as upper estimates.
``test_offset_budget_against_the_report`` holds the two figures of this section to that
factor. The hastesizer architecture, Section 4.3, estimated 3 sigma of 2.8 fF for
Cref's two units, where the kit's model gives 0.446 fF at the drawn side of 11.03 um.

8 Open items
============

The items below are not done.

- The block is not laid out, so no row of the block is signed off.
- The phase buffers' edges and skew are measured by no bench yet.
- With 1 pF from the sensor's driven plate to ground, the case of finding X6 in the
  design review record, the settle and transfer benches stop at ss_hot at
  dC = -100 fF: ``out`` rises to 2.354 V, past the sized range's end of 2.315 V, as
  the loaded sensor plate lags Cref's plate. The study of Section 7.2 ran it at commit
  3aafba8. No row holds this case, and the block does not meet it.
- The block-loop prediction lies 6 deg to 10 deg above the bench (Section 7.1).
