.. ------------------------------------------------------------------------------
.. crossings.rst    The integrator block at the corner crossings
.. ------------------------------------------------------------------------------

======================================
The integrator block at the crossings
======================================

1 Scope
=======

This report gives the figures of every bench of ``signoff/chargeamp.toml`` at the
crossings of the default specification, which CI does not run. They were measured by
``make crossings`` at commit c3c81f1 on 6 cores of an 8-core machine, in 3 min 13 s,
after ``make``. The command runs each bench through ``signoff sim`` at each crossing,
without mismatch, on a configuration that includes the project's own and adds the
crossings as corners. The OTA runs extracted, and the block's benches run on its
schematic with the extracted OTA inside, since the block has no layout yet. Every
figure below is one that signoff printed.

2 Crossings
===========

The crossings of the hastesizer architecture, Section 2, as the default specification
names them, are listed below.

===============  ========  ========  ========  ==================
Crossing         Process   VDD (V)   Temp (C)  Resistors, MIM
===============  ========  ========  ========  ==================
ss_cold          ss        3.0       -40       nominal
ff_hot           ff        3.0       125       nominal
sf               sf        3.0       27        nominal
fs               fs        3.0       27        nominal
ss_cap_low       ss        3.0       125       low
ff_cap_high      ff        3.6       -40       high
===============  ========  ========  ========  ==================

3 Rows at the crossings
=======================

Each binding row and the stretch row psrr at each crossing is listed below. Where a
bench runs at dC = -100 fF and +100 fF, the worse figure is given.

=========================  ========  ========  ========  ========  ==========  ===========  ==============
Row                        ss_cold   ff_hot    sf        fs        ss_cap_low  ff_cap_high  Limit
=========================  ========  ========  ========  ========  ==========  ===========  ==============
supply_current (uA)        5.549     5.537     5.540     5.544     5.535       5.563        <= 10
dc_gain (dB)               83.06     79.81     82.43     81.91     71.86       83.29        >= 70
ugf (MHz)                  4.93      3.42      4.20      4.24      3.66        4.71         >= 2
phase_margin (deg)         100.8     113.1     111.9     110.6     107.6       89.7         >= 60
settling (us)              1.134     1.314     1.208     1.196     1.202       1.278        <= 2.5
charge_transfer (%)        -0.154    -0.180    -0.192    -0.140    0.179       -0.371       -0.5 to 0.5
phase_margin_sample (deg)  97.2      112.7     109.3     107.8     107.1       86.4         >= 60
start_up (us)              2.59      2.14      2.14      2.46      2.32        2.26         <= 50
psrr (dB)                  89.9      89.3      90.1      90.1      88.9        91.5         >= 60
=========================  ========  ========  ========  ========  ==========  ===========  ==============

Every row is met at every crossing. The least margin is dc_gain at ss_cap_low, 1.86 dB
above its limit, at the low end point of 0.628 V, where the nfet output stack has the
least headroom. The sizer predicted 72.25 dB there and names the crossing in its notes,
since it lies below the design target of 76 dB. The charge error at ff_cap_high,
-0.371 % at dC = +100 fF, is the other figure nearest its limit.

4 Offset at the crossings
=========================

The offset row holds at the typical corner only, on 30 mismatch samples, so the offset
bench's figures at the crossings judge no row. They are listed below.

=============  =====================  ==================  ==========================
Crossing       c_offset_ff (fF)       g (mV/fF)           out (V)
=============  =====================  ==================  ==========================
ss_cold        0.0087                 -1.9997             1.091 to 1.534
ff_hot         0.0067                 -1.9996             1.090 to 1.524
sf             0.0018                 -1.9997             1.088 to 1.521
fs             0.0102                 -1.9996             1.091 to 1.529
ss_cap_low     none; stopped          none                fell to 0.460
ff_cap_high    -67.0                  -2.1162             1.777 to 2.368
=============  =====================  ==================  ==========================

The bench's sensor sits at the sizer's Cref at tt, 499.97 fF. At the passive crossings
Cref moves with the MIM corner, to 437.4 fF at ss_cap_low and 567.0 fF at ff_cap_high,
so the figure there is the corner's shift of Cref against the sensor and no offset of
the amplifier. At ff_cap_high it reads -67.0 fF, Cref's shift of 67.0 fF. At ss_cap_low
the sensor lies 62.6 fF above Cref, and each cycle at dC = 0 moves ``out`` down by
about 143 mV, so the bench stopped with its range error when ``out`` fell to 0.460 V,
below the sized range's start of 0.608 V. At the four crossings of nominal passives
the offset without mismatch stays below 0.011 fF.

5 Open items
============

No row is missed at a crossing, so the pending row ``hastesizer:crossings`` is dropped.
The items below stay open.

- The block is not laid out, so the block's benches ran on its schematic. The
  crossings must be run again on the extracted block once it exists.
- The crossings ran without mismatch.
