* loop_network bench of chargeamp_ota
* ------------------------------------------------------------------------------
* loop_network.sp    Transfer-loop phase margin of the OTA in a built network
* ------------------------------------------------------------------------------
* The second figure beside the loop bench: the OTA cell alone in a transfer
* network of kit MIM units, the ideal sensor at C0 and the block's plate
* resistors, with the switches' capacitances in place of the switches, broken at
* its inverting input by Tian's probe.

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
* Transfer network
* ------------------------------------------------------------------------------
* Cint and Cref come from the bench include, as many MIM units as the
* specification gives.
Xcapacitors  sum  out  cref_top  transfer_capacitors
Csen     sum  sensor_top  {c0}
XRref    cref_top    0  plate_resistor
XRsen    sensor_top  0  plate_resistor
Ccmp     out  0    {comparator}

* switches of the transfer phase
* The block's switches load sum and out with their junctions and overlaps, as the
* sizer's passives run measured them at tt.
Cswitch_sum  sum  0  {switch_summing}
Cswitch_out  out  0  {switch_output}

* probe and DC path
* The inductor is 1e13 H so that it sets the operating point and is open at the
* loop's crossover.
Vprobe   sum_gate  sum  dc 0 ac 1
Iprobe   0  sum_gate  dc 0 ac 0
Ldc      out  sum  1e13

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
meas ac network_ugf_hz when loop_db=0 fall=1
meas ac crossing_deg find loop_deg at=network_ugf_hz
let network_pm_deg = 180 + crossing_deg
let network_ugf_mhz = network_ugf_hz / 1e6
print network_pm_deg network_ugf_mhz
.endc

.end
