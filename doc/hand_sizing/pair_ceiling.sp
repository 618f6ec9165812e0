* gm/ID ceiling of an input-pair finger at ss_hot
* ------------------------------------------------------------------------------
* pair_ceiling.sp    gm/ID ceiling of an input-pair finger at ss_hot
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp  125

* ------------------------------------------------------------------------------
* One finger, source and body at 2 V, drain at 0 V
* ------------------------------------------------------------------------------
Vsource  source  0  2.0
Vgate    gate    0  2.0
Vdrain   drain   0  0
Xin_b    drain   gate  source  source  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=1.5

.control
dc Vgate 2.0 0 -2m

let vsg_v = 2.0 - v(gate)
let id    = i(Vdrain)
let gm_id = deriv(id) / deriv(vsg_v) / id

* ceiling on the branch above the leakage floor
* The floor is the current at VSG = 0. Below 100 times it, leakage holds the
* current up and gm/ID falls again.
let floor   = id[0]
let above   = id ge 100 * floor
let branch  = gm_id * above
meas dc ceiling_gm_id max branch
meas dc ceiling_id find id when branch=ceiling_gm_id
let target_gm_id = 0.85 * ceiling_gm_id
let floor_pa     = floor * 1e12
let ceiling_na   = ceiling_id * 1e9
echo "floor_pa = $&floor_pa"
echo "ceiling_na = $&ceiling_na"
echo "target_gm_id = $&target_gm_id"

* gm/ID of a finger when 1.0 uA is split over 4, 6, 8 and 12 fingers
meas dc gm_id_4_fingers  find gm_id when id=250n
meas dc gm_id_6_fingers  find gm_id when id=166.67n
meas dc gm_id_8_fingers  find gm_id when id=125n
meas dc gm_id_12_fingers find gm_id when id=83.33n
.endc

.end
