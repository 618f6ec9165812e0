* gain of chargeamp_ota at the output range edges, ss, 3.0 V
* ------------------------------------------------------------------------------
* swing.sp    OTA gain at the output range of ss with cap low
* ------------------------------------------------------------------------------
* Run from the repository's root after make:
*   OMP_NUM_THREADS=1 ngspice -b doc/ota_report/swing.sp
* The output is held at VCM + shift by a source in the DC feedback path, while the
* input stays at VCM, as in the integrator. The edges 0.63 V and 2.37 V are the range
* at ss with cap low and 3.0 V (Cref 437.4 fF, Cint 1312 fF).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=3.0 shift=0
.include build/spice/chargeamp_ota.spice

* ------------------------------------------------------------------------------
* Open loop with shifted DC point and the integrator load
* ------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Ibias  vdd    ibias  0.5u
Vcm    inp    0      dc {vdd/2} ac 1
Xota   vdd    vss    inp  inn  out  ibias  chargeamp_ota
Ldc    out    held   1e13
Vshift held   inn    {shift}
Cdc    inn    0      1
Cint   out    load   1.5p
Csum   load   0      1.1p
Rload  load   0      1e15
Ccmp   out    0      50f

.control
foreach temperature -40 27 125
  foreach edge -0.87 0.87
    alterparam shift = $edge
    reset
    set temp = $temperature
    ac dec 10 0.1 10
    let gain = db(v(out))
    meas ac gain_db find gain at=0.1
    echo "temp $temperature C, out at VCM + $edge V: gain_db = $&gain_db"
  end
end
.endc

.end
