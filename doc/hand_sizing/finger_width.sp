* Tail mirror as 2 um fingers and as lumped instances at ff_cold
* ------------------------------------------------------------------------------
* finger_width.sp    Tail mirror, per-finger against lumped, at ff_cold
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp  -40

Vdd    vdd  0  3.6

* ------------------------------------------------------------------------------
* One instance a finger, as the netlist writes them
* ------------------------------------------------------------------------------
Ifinger         finger_gate  0            0.5u
Xdiode_1        finger_gate  finger_gate  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4
Xdiode_2        finger_gate  finger_gate  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4
Vfinger_tail    finger_tail  0            2.86
Xtail_1         finger_tail  finger_gate  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4
Xtail_2         finger_tail  finger_gate  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4
Xtail_3         finger_tail  finger_gate  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4
Xtail_4         finger_tail  finger_gate  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4
Xtail_5         finger_tail  finger_gate  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4
Xtail_6         finger_tail  finger_gate  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4
Xtail_7         finger_tail  finger_gate  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4
Xtail_8         finger_tail  finger_gate  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4

* ------------------------------------------------------------------------------
* One instance a device, total width and nf
* ------------------------------------------------------------------------------
Ilumped         lumped_gate  0            0.5u
Xdiode          lumped_gate  lumped_gate  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=4   l=4  nf=2
Vlumped_tail    lumped_tail  0            2.86
Xtail           lumped_tail  lumped_gate  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=16  l=4  nf=8

.control
op

let finger_tail_ua = i(Vfinger_tail) * 1e6
let lumped_tail_ua = i(Vlumped_tail) * 1e6
let finger_vth_v   = abs(@m.xtail_1.msky130_fd_pr__pfet_g5v0d10v5[vth])
let lumped_vth_v   = abs(@m.xtail.msky130_fd_pr__pfet_g5v0d10v5[vth])
echo "finger_tail_ua = $&finger_tail_ua"
echo "lumped_tail_ua = $&lumped_tail_ua"
echo "finger_vth_v = $&finger_vth_v"
echo "lumped_vth_v = $&lumped_vth_v"

* model bin of each form
showmod m.xtail_1.msky130_fd_pr__pfet_g5v0d10v5 : wmin wmax lmin lmax
showmod m.xtail.msky130_fd_pr__pfet_g5v0d10v5 : wmin wmax lmin lmax
.endc

.end
