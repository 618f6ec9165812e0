* sample_loop bench of chargeamp_ota
* ------------------------------------------------------------------------------
* sample_loop.sp    Auto-zero loop phase margin through the sample switch
* ------------------------------------------------------------------------------
* The OTA cell in the block's sample phase: out reaches sum through the closed
* sample switch, the transfer and reset switches are open, Cref's top plate is
* held at vdd and the sensor's at vss through the plate resistors, and Cint's
* output plate floats. The loop is broken at the inverting input's gate by
* Tian's probe.

.include $ROOT/build/spice/chargeamp_bench.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vss    vss  0  0
Vcm    vcm  0  {common_mode * vdd}
Ibias  vdd  ibias  {ibias}

Xota   vdd  vss  vcm  sum_gate  out  ibias  chargeamp_ota

* ------------------------------------------------------------------------------
* Sample-phase network
* ------------------------------------------------------------------------------
* Cint and Cref come from the bench include, as many MIM units as the
* specification gives.
Xcapacitors  sum  cint_top  cref_top  transfer_capacitors
Csen         sum  sensor_top  {c0}
XRref        vdd  cref_top    plate_resistor
XRsen        vss  sensor_top  plate_resistor
Ccmp         out  0  {comparator}

* switches as the block's cells: driven held on off vdd vss
Xsample      out  sum       vdd  vss  vdd  vss  bench_switch
Xtransfer    out  cint_top  vss  vdd  vdd  vss  bench_switch
Xreset       sum  cint_top  vss  vdd  vdd  vss  bench_reset

* probe
Vprobe   sum_gate  sum  dc 0 ac 1
Iprobe   0  sum_gate  dc 0 ac 0

.control
set num_threads=1
ac dec 40 1 1g
let probe_v1 = v(sum_gate)
let probe_i1 = i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g
let cross = ac1.probe_i1 * v(sum_gate) - ac1.probe_v1 * i(vprobe)
let loop = -1 / (1 - 1 / (2 * cross + ac1.probe_v1 + i(vprobe)))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac low_deg find loop_deg at=1
if abs(low_deg) > 45
  echo Error: the loop gain's phase at 1 Hz is $&low_deg deg, so the probe is not in negative feedback
end
meas ac ugf_hz when loop_db=0 fall=1
meas ac crossing_deg find loop_deg at=ugf_hz
let pm_deg = 180 + crossing_deg
let ugf_mhz = ugf_hz / 1e6
print pm_deg ugf_mhz
.endc

.end
