.. ------------------------------------------------------------------------------
.. noise_report.rst    Noise of the integrator, referred to capacitance
.. ------------------------------------------------------------------------------

==================================================
Noise of the integrator, referred to capacitance
==================================================

1 Scope
=======

This report gives the integrator's noise for one transfer, referred to capacitance,
which the stretch row ``noise`` measures, and the sizer's prediction of it. Unless a
section says otherwise, the figures were measured by ``signoff sim
signoff/chargeamp.toml noise --corner CORNER --samples 0`` on the code of commit
ecaeeaf, with the extracted OTA, and the predictions are those that commit writes to
``build/predictions.json``.

2 Method
========

The noise bench places the OTA cell in the transfer network of the loop_network bench:
kit MIM units for Cref and Cint, the ideal sensor at C0, the block's plate resistors
and the switches' capacitances in place of the switches. The kit's fully-on
thick-oxide nfet has negative thermal noise, so no switch takes part. An inductor of
1e13 H from ``out`` to ``sum`` sets the operating point and is open from 1 Hz up.
ngspice's ``noise`` gives the output spectrum at ``out`` from 1 Hz to 1 GHz, 40
points a decade, with every noise generator's own vector. The flicker part is the sum
of the generators whose name ends in ``1overf``, and the rest is thermal.

From the end of the sample phase to the end of the transfer the OTA's noise is sampled
twice, since the sample phase stores it on the capacitors and the transfer moves the
difference. The bench therefore weights the output power by 4 sin2(pi f dt), with dt
the phase and the non-overlap, 2.5 us. This doubles white noise and removes most of the
flicker noise, as correlated double sampling does. The output noise times Cint over
VDD is the charge per transfer referred to capacitance.

The two switches add their kT/C by hand. As the sample switch opens it leaves kT times
C0 + Cref + Cp on ``sum``, and as the transfer switch opens it leaves kT times Cint on
``cint_top``. The charge of both, over VDD, adds in quadrature. ``c_noise_rms_af`` is
the whole figure, with the thermal, flicker and kT/C parts printed apart.

3 Figures at the corners
========================

The bench's figures at the three corners are listed below, in aF of capacitance per
transfer.

=========================  ========  ========  ========
Figure                     tt        ss_hot    ff_cold
=========================  ========  ========  ========
Thermal (aF)               212.2     296.6     152.6
Flicker (aF)               27.9      37.0      21.7
kT/C by hand (aF)          31.2      41.6      24.0
c_noise_rms_af (aF)        216.2     301.8     156.0
Output noise (uV rms)      470.8     527.2     422.7
=========================  ========  ========  ========

Without the double sampling's weight, a run of the same network with the schematic OTA
at tt gave 435 uV of output noise from 1 kHz to 1 GHz, 432 uV of it thermal. The open
integral grows with every decade of flicker that it takes in below that, which the
sample phase removes.

4 Resolution
============

One count of the converter is Cint x VDD/6 of charge. Over the count check's 32 cycles
the noise of independent transfers adds as the root of 32, so it is
6 x sqrt(32) x c_noise_rms_af / Cint of one count. That is 0.49 % of a count at tt,
0.60 % at ss_hot and 0.40 % at ff_cold, with Cint of six MIM units at each corner,
1.500 pF, 1.701 pF and 1.312 pF.

5 Prediction
============

The sizer predicts the OTA's input noise from the tables' thermal and flicker densities
of the pair, the sinks and the top sources at their operating points, over the pair's
gm. It takes the noise to ``out`` through 1 / beta and a single pole at the predicted
crossover of the transfer loop, weights it for the two samples as the bench does, and
adds the same kT/C. ``make check-sizer`` compares the prediction with the same bench
run on the schematic OTA, within a factor of 1.5, which the check states. The cascodes,
the tail, the bias lines and the plate resistors are left out of the prediction. The
figures are listed below.

======================================  ========  ========  ========
Figure                                  tt        ss_hot    ff_cold
======================================  ========  ========  ========
Input at 1 MHz, predicted (nV/rtHz)     68.3      88.3      55.6
Input at 1 MHz, check (nV/rtHz)         70.6      91.0      57.5
Input at 1 kHz, predicted (nV/rtHz)     195.6     227.8     176.7
Input at 1 kHz, check (nV/rtHz)         287.9     329.8     261.9
OTA per transfer, predicted (aF)        256.1     311.5     191.9
OTA per transfer, check (aF)            260.3     359.2     186.3
Whole figure, predicted (aF)            258.0     314.3     193.4
======================================  ========  ========  ========

The input at 1 kHz is predicted 0.68 times the check's. The flicker noise of the bias
lines, which reaches the sinks' and top sources' gates and which the prediction leaves
out, is the likely cause; it was not run apart. The prediction of one transfer lies
within 14 % of the check. The check runs the schematic OTA with the specification's
wiring on ``out``, and the bench of Section 3 the extracted OTA, whose OTA noise reads
17 % to 18 % lower.

6 The same noise in a transient run
===================================

The transient bench, ``make noise-transient``, runs the whole block at tt for 201
periods of the clock with the OTA's input noise as a PWL source in series with its
non-inverting input, sampled every 10 ns from a generator of fixed seed. The rms of the
200 steps of the held output, times Cint over VDD, is the charge noise of a transfer.
The source's white part is a Gaussian sample a step, white up to 50 MHz, and its
flicker part is a sum of nineteen Gaussian processes an octave apart from 100 Hz, whose
densities add up to the flicker density of the noise run at 1 kHz, 282.6 nV/rtHz.
``test_source_white_part_by_hand`` and ``test_source_flicker_part_by_hand`` hold the
source's densities to the intended ones within 10 % and 15 %. ngspice's trnoise is not
used, because ngspice-45 seeded it anew in each run here, whatever ``rndseed``,
``setseed`` or ``option seed`` said.

The input-referred thermal density is 71.6 nV/rtHz at 1 MHz but rises above the loop's
crossover, where the output stage's own noise reaches ``out``, to 97 nV/rtHz at 10 MHz.
72 % of the noise run's variance lies above 5 MHz. The source's white density is
therefore the flat input that gives ``out`` the noise run's thermal variance of a
transfer within the source's band, 100.3 nV/rtHz. The figures of the run, made by
``make noise-transient`` at commit f889b12 in 9 min 20 s on one core, are listed below.

=========================================  ========
Figure at tt                               aF
=========================================  ========
Transient, 200 transfers                   208.6
Noise run, OTA and plate resistors         214.0
Noise run, for the transient's own source  204.5
=========================================  ========

The transient reads 0.975 of the noise run, inside the 20 % that the noise issue asks
for. It reads 1.02 of what the noise run's network gives for the same source, so the
switched block's correlated double sampling agrees with the weight of Section 2. The
noise above 50 MHz, which the source leaves out, is the rest of the difference. Two
earlier runs on the working tree before commit f889b12, with ngspice's trnoise sized by
the input density at 1 MHz alone, 70.4 nV/rtHz, read 145.4 aF and 139.2 aF, about
0.67 of the noise run, since that source left out the rise above the crossover. The
two runs differ because trnoise took a new seed each time.

7 Open items
============

- The block is not laid out, so the row is measured with the block's network built
  around the extracted OTA, not on an extracted block.
