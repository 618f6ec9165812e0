* ac bench of chargeamp_ota
* ------------------------------------------------------------------------------
* ac.sp    Open-loop gain and unity-gain frequency of the OTA
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vss    vss  0  0
Ibias  vdd  ibias  0.5u

* ------------------------------------------------------------------------------
* Open loop, DC point closed at unity gain
* ------------------------------------------------------------------------------
* The inductor is 1e13 H so that it loads the output by less than 0.1 dB at 0.1 Hz.
Vcm    inp  0  dc {vdd/2} ac 1
Xota   vdd  vss  inp  inn  out  ibias  chargeamp_ota
Ldc    out  inn  1e13
Cdc    inn  0    1

* ------------------------------------------------------------------------------
* Integrator load
* ------------------------------------------------------------------------------
* Cint in series with Csen + Cref + Cp, and the comparator that follows. The
* resistor gives the series node a DC path and puts its pole near 1e-4 Hz.
Cint   out   load  1.5p
Csum   load  0     1.1p
Rload  load  0     1e15
Ccmp   out   0     50f

.control
ac dec 50 0.01 100meg
let gain = db(v(out))
meas ac gain_db find gain at=0.1
meas ac ugf_hz when gain=0
let ugf_mhz = ugf_hz / 1e6
print gain_db
print ugf_mhz
.endc

.end
