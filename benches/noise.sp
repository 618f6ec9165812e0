* noise bench of chargeamp_ota
* ------------------------------------------------------------------------------
* noise.sp    Output noise spectrum of the OTA in the transfer network
* ------------------------------------------------------------------------------
* benches/noise.py runs this body and integrates the spectrum that it writes.
* The OTA cell sits in a transfer network of kit MIM units, the ideal sensor at
* C0 and the block's plate resistors, with the switches' capacitances in place of
* the switches: the kit's fully-on thick-oxide nfet has negative thermal noise.

.include $ROOT/build/spice/chargeamp_bench.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vss    vss  0  0
Vcm    vcm  0  dc {common_mode * vdd} ac 1
Ibias  vdd  ibias  {ibias}

Xota   vdd  vss  vcm  sum  out  ibias  chargeamp_ota

* ------------------------------------------------------------------------------
* Transfer network
* ------------------------------------------------------------------------------
Xcapacitors  sum  out  cref_top  transfer_capacitors
Csen     sum  sensor_top  {c0}
XRref    cref_top    0  plate_resistor
XRsen    sensor_top  0  plate_resistor
Ccmp     out  0    {comparator}
Cswitch_sum  sum  0  {switch_summing}
Cswitch_out  out  0  {switch_output}

* The inductor sets the operating point and is open from 1 Hz up.
Ldc      out  sum  1e13

.control
set num_threads=1
set filetype=ascii

* One point a summary gives every noise generator its own vector.
noise v(out) Vcm dec 40 1 1g 1
setplot noise1
write noise.raw all
.endc
