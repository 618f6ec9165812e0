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
* Cint (six units) in series with Csen + Cref + Cp, and the comparator that
* follows. Cint and Cref are kit MIM units of 250 fF at tt, 11.03 um square, so
* that the load follows the cap corner while the ideal sensor stays at C0. Cp
* stands for the input gate, wiring and switch junctions. The resistor gives the
* series node a DC path and puts its pole near 1e-4 Hz.
XCint1  out   load  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XCint2  out   load  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XCint3  out   load  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XCint4  out   load  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XCint5  out   load  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XCint6  out   load  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XCref1  load  0     sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XCref2  load  0     sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
Csen    load  0     500f
Cp      load  0     100f
Rload   load  0     1e15
Ccmp    out   0     50f

.control
set num_threads=1
ac dec 50 0.01 100meg
let gain = db(v(out))
meas ac gain_db find gain at=0.1
meas ac ugf_hz when gain=0
let ugf_mhz = ugf_hz / 1e6
print gain_db
print ugf_mhz
.endc

.end
