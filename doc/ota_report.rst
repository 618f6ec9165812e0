.. ------------------------------------------------------------------------------
.. ota_report.rst    Layout and extracted figures of chargeamp_ota
.. ------------------------------------------------------------------------------

=====================================
chargeamp_ota, hand-sized, laid out
=====================================

1 Scope
=======

This report gives the layout and the extracted figures of the folded-cascode OTA
``chargeamp_ota`` at its hand-sized starting point (``specs/ota_start.toml``, derived
in the hand sizing of the OTA). Every figure below was made by ``signoff run
signoff/chargeamp.toml`` on the views that ``make`` wrote at commit a12a30d, unless a
section names another run.

2 Layout
========

The generator draws the cell with klayout.db only. The NMOS devices lie in a closed
p+ substrate ring at the bottom, a routing channel with one met3 trunk a net lies
above it, and the PMOS devices and the input pair lie above the channel in two closed
n+ rings, the pair's well tied to the tail node. The pair is common-centroid in two
rows (ABBA over BAAB) with one dummy finger at each end of each row.

The layout's figures are listed below.

=========================  =================
Quantity                   Value
=========================  =================
Outline                    124.77 um x 56.03 um
Area                       6990.9 um2
Wiring capacitance         623.7 fF
Transistor fingers         87
=========================  =================

3 Sign-off checks
=================

The cell passes the drawn checks below in that run.

=====  ==============================================================
Check  Result
=====  ==============================================================
drc    no violation in the kit's KLayout deck and in Magic's full rules
lvs    the extraction matches the schematic, device sizes included
pex    the capacitance-only extraction is the netlist that the benches ran
lef    size, pins on their own nets' metal, all metal covered
=====  ==============================================================

4 Extracted figures
===================

The op and ac benches ran on the extracted netlist at the three corners of the
specification. The ac bench loads ``out`` with the integrator load of the
transfer phase. Cint (six units) and Cref (two units) are kit MIM instances of
250 fF at tt, so that they follow the cap corner, while the ideal sensor stays at
C0 = 500 fF. Cp is 0.1 pF and the comparator is 50 fF. The figures below were made by
``signoff run signoff/chargeamp.toml`` on the views that ``make`` wrote at commit
7d43311, on a clean clone of that commit.

========================  ========  ========  ========  ===========
Figure                    tt        ss_hot    ff_cold   Limit
========================  ========  ========  ========  ===========
Supply current (uA)       5.79      5.78      5.80      at most 10
DC gain (dB)              89.30     87.09     90.47     at least 70
Unity-gain freq. (MHz)    3.73      2.82      4.73      at least 2
========================  ========  ========  ========  ===========

The 30 mismatch samples at tt in the same run gave the extremes below.

========================  =================  ===========
Figure                    Worst of 30        Limit
========================  =================  ===========
Supply current (uA)       6.14 (sample 8)    at most 10
DC gain (dB)              86.65 (sample 5)   at least 70
Unity-gain freq. (MHz)    3.38 (sample 5)    at least 2
========================  =================  ===========

The gain at ss_hot after extraction is 87.1 dB, 11.1 dB above the 76 dB that the plan
targets. The UGF at ss_hot is 2.82 MHz into the cap-high load, 41 % above its limit
and above the plan's design margin of 20 %. On the schematic the same bench gives
2.93 MHz at ss_hot (``signoff sim signoff/chargeamp.toml ac --schematic`` at commit
7d43311), 1.1 % below the 2.96 MHz that "Hand sizing of chargeamp_ota" predicts for
the cap-high load in its Section 12. Before the load followed the cap corner, the ac
bench held Cint and Cref at their tt values and gave 3.04 MHz at ss_hot after
extraction (commit a12a30d).

5 Hand check of the ac figures
==============================

``doc/ota_report/hand_check.sp`` reads the operating point of the schematic at tt
and works the gain and the UGF by hand from it. The gain is gm1 x Rout, with gm1 the
sum of the output-side input fingers' gm and Rout the parallel of the two cascoded
branches, each (gm + gmbs) / gds of its cascode times the resistance below it. The
UGF is gm1 / (2 pi C_L), with C_L the integrator load of the ac bench (0.635 pF of
Cint in series with Csum, and 50 fF) and the cascodes' drain capacitance.

The deck printed gm1 = 17.27 uS, Rout = 1.73 GOhm and C_L = 0.685 pF. The comparison
is listed below.

=================  ==========  =====================  =====================
Figure at tt       By hand     ac bench, schematic    ac bench, extracted
=================  ==========  =====================  =====================
DC gain (dB)       89.52       89.30                  89.30
UGF (MHz)          4.01        3.89                   3.73
=================  ==========  =====================  =====================

The hand gain lies 0.2 dB above both benches. The hand UGF lies 3.1 % above the
schematic bench and 7.5 % above the extracted one, whose wiring adds capacitance on
``out``. The schematic figures were made by ``signoff sim
signoff/chargeamp.toml ac --schematic`` on the same views.

6 Open items
============

The OTA's phase margin in the transfer loop, its supply rejection and its noise are
measured by benches of the chargeamp block that are not built yet. They stand in
``signoff/pending``.
