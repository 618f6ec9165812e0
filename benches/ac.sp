* ac bench of chargeamp_ota
* ------------------------------------------------------------------------------
* ac.sp    Open-loop gain over the output range and unity-gain frequency
* ------------------------------------------------------------------------------
* benches/ac.py runs this body with the corner's bench end points, 20 mV inside
* its sized output range, as end_low and end_high.

.include $ROOT/build/spice/chargeamp_bench.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vss    vss  0  0
Ibias  vdd  ibias  {ibias}

* ------------------------------------------------------------------------------
* Open loop, DC point closed at unity gain
* ------------------------------------------------------------------------------
* The inductor is 1e13 H so that it loads the output by less than 0.1 dB at 0.1 Hz.
* inp stays at VCM, and Vset in series with the inductor sets out at VCM or at an
* end point, since an offset on inp would starve the pair at the high end.
Vcm    inp  0  dc {common_mode * vdd} ac 1
Xota   vdd  vss  inp  inn  out  ibias  chargeamp_ota
Ldc    out  set  1e13
Vset   set  inn  dc 0
Cdc    inn  0    1

* integrator load of the specification
Xload  out  integrator_load

.csparam end_low  = {end_low}
.csparam end_high = {end_high}

.control
set num_threads=1

* out at VCM
* The OTA's own offset, a mismatch sample's included, moves out off VCM; the set
* points below take it off, so that out lands on the end points themselves.
op
let out_vcm_v = v(out)
let shift_low = end_low - out_vcm_v
let shift_high = end_high - out_vcm_v
ac dec 50 0.01 100meg
let gain = db(v(out))
meas ac gain_vcm_db find gain at=0.1
meas ac ugf_hz when gain=0
let ugf_mhz = ugf_hz / 1e6

* out at the low end point
alter vset dc = $&op1.shift_low
op
let out_low_v = v(out)
ac dec 10 0.01 10
let gain = db(v(out))
meas ac gain_low_db find gain at=0.1

* out at the high end point
alter vset dc = $&op1.shift_high
op
let out_high_v = v(out)
ac dec 10 0.01 10
let gain = db(v(out))
meas ac gain_high_db find gain at=0.1

* set points and crossover, printed from the last plot
let out_vcm_v  = op1.out_vcm_v
let out_low_v  = op2.out_low_v
let out_high_v = op3.out_high_v
let ugf_mhz    = ac1.ugf_mhz
print out_vcm_v out_low_v out_high_v ugf_mhz
.endc

.end
