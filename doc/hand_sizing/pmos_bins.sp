* Substrate current of pfet fingers by length at ff_cold
* ------------------------------------------------------------------------------
* pmos_bins.sp    pfet substrate current against length at ff_cold
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp  -40

* ------------------------------------------------------------------------------
* Fingers at 0.25 uA, gates held by a servo
* ------------------------------------------------------------------------------
* Instances are named by their length in nm. VSD = 3.6 V - v(drain_target).
Vdd            vdd           0             3.6
Vdrain         drain_target  0             1.8

Ilength_1500   drain_1500    0             0.25u
Elength_1500   gate_1500     0             drain_1500  drain_target  1e5
Xlength_1500   drain_1500    gate_1500     vdd         vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=1.5

Ilength_1750   drain_1750    0             0.25u
Elength_1750   gate_1750     0             drain_1750  drain_target  1e5
Xlength_1750   drain_1750    gate_1750     vdd         vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=1.75

Ilength_2000   drain_2000    0             0.25u
Elength_2000   gate_2000     0             drain_2000  drain_target  1e5
Xlength_2000   drain_2000    gate_2000     vdd         vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=2

Ilength_3000   drain_3000    0             0.25u
Elength_3000   gate_3000     0             drain_3000  drain_target  1e5
Xlength_3000   drain_3000    gate_3000     vdd         vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=3

Ilength_4000   drain_4000    0             0.25u
Elength_4000   gate_4000     0             drain_4000  drain_target  1e5
Xlength_4000   drain_4000    gate_4000     vdd         vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4

.control
set fingers = ( length_1500 length_1750 length_2000 length_3000 length_4000 )

* ------------------------------------------------------------------------------
* VSD = 1.8 V
* ------------------------------------------------------------------------------
op
foreach finger $fingers
  let isub_{$finger} = abs(@m.x{$finger}.msky130_fd_pr__pfet_g5v0d10v5[isub])
  let gds_{$finger}  = @m.x{$finger}.msky130_fd_pr__pfet_g5v0d10v5[gds]
end

* ------------------------------------------------------------------------------
* VSD = 1.9 V, and isub against id and gds
* ------------------------------------------------------------------------------
* Device parameters are read live, so the first point's values are kept in op1.
alter Vdrain dc = 1.7
op
foreach finger $fingers
  let isub_id      = op1.isub_{$finger} / 0.25u
  let gds_ns       = op1.gds_{$finger} * 1e9
  let isub_next    = abs(@m.x{$finger}.msky130_fd_pr__pfet_g5v0d10v5[isub])
  let isub_gds_ns  = (isub_next - op1.isub_{$finger}) / 0.1 * 1e9
  echo "$finger isub_id = $&isub_id"
  echo "$finger gds_ns = $&gds_ns"
  echo "$finger isub_gds_ns = $&isub_gds_ns"
  showmod m.x{$finger}.msky130_fd_pr__pfet_g5v0d10v5 : lmin lmax
end
.endc

.end
