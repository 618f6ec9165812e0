* gain of chargeamp_ota at the range edges of ss_cap_low
* ------------------------------------------------------------------------------
* ss_cap_low_gain.sp    OTA gain at the output range of ss_cap_low
* ------------------------------------------------------------------------------
* Run from the repository's root after make:
*   OMP_NUM_THREADS=1 ngspice -b doc/ota_report/ss_cap_low_gain.sp
* The output is held by a source in the DC feedback path, while the input stays
* at VCM, as in the integrator: at the end points of ss_cap_low (ss, 3.0 V, 125 C,
* cap low), 0.6284 V and 2.3716 V, 20 mV inside its sized range of 0.6084 V to
* 2.3916 V, then at those range edges, then at the low end point of ss_hot,
* 0.7055 V, which shares the process, supply and temperature, all from
* build/predictions.json. The deck takes the kit's nominal capacitors, which at
* 0.1 Hz move the gain by nothing that shows.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.param vdd=3.0 shift=0
.include build/spice/chargeamp_ota.spice
.include build/spice/chargeamp_bench.spice

* ------------------------------------------------------------------------------
* Open loop with shifted DC point and the integrator load
* ------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Ibias  vdd    ibias  {ibias}
Vcm    inp    0      dc {common_mode * vdd} ac 1
Xota   vdd    vss    inp  inn  out  ibias  chargeamp_ota
Ldc    out    held   1e13
Vshift held   inn    {shift}
Cdc    inn    0      1
Xload  out    integrator_load

.control
set num_threads=1
foreach edge -0.8716 0.8716 -0.8916 0.8916 -0.7945
  alterparam shift = $edge
  reset
  ac dec 10 0.1 10
  let gain = db(v(out))
  meas ac gain_db find gain at=0.1
  let out_v = v(out)[0]
  echo "out at VCM + $edge V: gain_db = $&gain_db"
end
.endc

.end
