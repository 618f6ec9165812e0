* startup bench of chargeamp_ota
* ------------------------------------------------------------------------------
* startup.sp    Power-up of the OTA's bias as a loaded follower
* ------------------------------------------------------------------------------

.include $ROOT/build/spice/chargeamp_bench.spice

* ------------------------------------------------------------------------------
* Supply and common mode
* ------------------------------------------------------------------------------
* Each source holds its DC value for .op and ramps from 0 V in the transient,
* or from its full value when supply_from is 1.
.param ramp         = 10u
.param stop         = 110u
.param reference_on = 0
.param supply_from  = 0
.param forced       = 0
.csparam ramp         = {ramp}
.csparam stop         = {stop}

Vdd    vdd  0  dc {vdd} pwl(0 {supply_from * vdd} {ramp} {vdd})
Vss    vss  0  0
Vcm    inp  0  dc {common_mode * vdd} pwl(0 {supply_from * common_mode * vdd} {ramp} {common_mode * vdd})

* ------------------------------------------------------------------------------
* Zero-current state
* ------------------------------------------------------------------------------
* With forced at 1 the third run starts in the bias's second state, vbn2 and
* vbp2 at 0 V and ibias and vbp1 at VDD. With forced at 0 every value is 0 V,
* which the ramped runs' uic gives all nodes anyway.
.ic v(xota.vbn2) = 0  v(xota.vbp2) = 0  v(ibias) = {forced * vdd}  v(xota.vbp1) = {forced * vdd}

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* A pfet mirror sources the reference into ibias, so ibias never rises above
* vdd. Its input sink turns on over 100 ns ending at reference_on, and gives way
* below 0.1 V so that it cannot pull the mirror's gate under vss while the
* supply is low.
Xmirror_in   mirror  mirror  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=4 l=4
Xmirror_out  ibias   mirror  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=4 l=4
Bsink  mirror  0  i = {ibias} * min(max((time - reference_on) / 100n + 1, 0), 1) * tanh(max(v(mirror), 0) / 0.1)

* ------------------------------------------------------------------------------
* Follower with the integrator load
* ------------------------------------------------------------------------------
* Unloaded, the follower oscillates near 6 MHz.
Xota   vdd  vss  inp  out  out  ibias  chargeamp_ota
Xload  out  integrator_load

.control
set num_threads=1

* operating point of the same deck
op
let op_vbn2 = v(xota.vbn2)
let op_vbp1 = v(xota.vbp1)
let op_vbp2 = v(xota.vbp2)
let op_out  = v(out)
print op_vbn2 op_vbp1 op_vbp2 op_out

* reference on from the start, supply ramped
* A node that ends outside its band gives the whole run after the start, 101 us
* here, 80 us after the reference step and 110 us from the forced state, so a
* bias that stays in its second state fails the row and never reads as started.
tran 10n $&stop 0 50n uic
let start = 0.9 * ramp
let outside = (abs(v(xota.vbn2) - op1.op_vbn2) gt 0.01 * op1.op_vbn2)
let outside = outside + (abs(v(xota.vbp1) - op1.op_vbp1) gt 0.01 * op1.op_vbp1)
let outside = outside + (abs(v(xota.vbp2) - op1.op_vbp2) gt 0.01 * op1.op_vbp2)
let outside = outside + (abs(v(out) - op1.op_out) gt 0.01 * op1.op_out)
let last = vecmax(time * (outside gt 0) * (time ge start))
let t_supply_us = (last gt start) * (last - start) * 1e6
print t_supply_us

* reference stepped on 20 us after the supply is up
alterparam reference_on = 30u
reset
tran 10n $&stop 0 50n uic
let start = 30u
let outside = (abs(v(xota.vbn2) - op1.op_vbn2) gt 0.01 * op1.op_vbn2)
let outside = outside + (abs(v(xota.vbp1) - op1.op_vbp1) gt 0.01 * op1.op_vbp1)
let outside = outside + (abs(v(xota.vbp2) - op1.op_vbp2) gt 0.01 * op1.op_vbp2)
let outside = outside + (abs(v(out) - op1.op_out) gt 0.01 * op1.op_out)
let last = vecmax(time * (outside gt 0) * (time ge start))
let t_reference_us = (last gt start) * (last - start) * 1e6
print t_reference_us

* supply and reference up, bias forced into its zero-current state
* Without uic the initial point is solved with the four nodes held at their .ic
* values, then released at t = 0.
alterparam reference_on = 0
alterparam supply_from = 1
alterparam forced = 1
reset
tran 10n $&stop 0 50n
let start = 0
let outside = (abs(v(xota.vbn2) - op1.op_vbn2) gt 0.01 * op1.op_vbn2)
let outside = outside + (abs(v(xota.vbp1) - op1.op_vbp1) gt 0.01 * op1.op_vbp1)
let outside = outside + (abs(v(xota.vbp2) - op1.op_vbp2) gt 0.01 * op1.op_vbp2)
let outside = outside + (abs(v(out) - op1.op_out) gt 0.01 * op1.op_out)
let forced_vbn2 = v(xota.vbn2)[0]
let last = vecmax(time * (outside gt 0))
let t_forced_us = last * 1e6
print forced_vbn2 t_forced_us

let longer = (tran1.t_supply_us + tran2.t_reference_us + abs(tran1.t_supply_us - tran2.t_reference_us)) / 2
let t_start_us = (longer + t_forced_us + abs(longer - t_forced_us)) / 2
print t_start_us
.endc

.end
