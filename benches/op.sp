* op bench of chargeamp_ota
* ------------------------------------------------------------------------------
* op.sp    Supply current of the OTA as a follower
* ------------------------------------------------------------------------------

.include $ROOT/build/spice/chargeamp_bench.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
* The reference is drawn from the same source, so i(Vdd) holds it.
Vdd    vdd  0  {vdd}
Vss    vss  0  0
Ibias  vdd  ibias  {ibias}

* ------------------------------------------------------------------------------
* Unity-gain follower at VCM
* ------------------------------------------------------------------------------
Vcm    inp  0  {common_mode * vdd}
Xota   vdd  vss  inp  out  out  ibias  chargeamp_ota

.control
set num_threads=1
op
let idd_ua = -i(Vdd) * 1e6
let out_v  = v(out)
print idd_ua
print out_v
.endc

.end
