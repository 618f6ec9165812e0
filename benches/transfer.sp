* transfer bench of chargeamp
* ------------------------------------------------------------------------------
* transfer.sp    Charge moved onto Cint in one cycle
* ------------------------------------------------------------------------------
* benches/transfer.py runs this body once for each sign of dC, with sense = -1
* or +1, the corner's sized range as range_low and range_high, and 0 V sources
* vref_meas and vint_meas between each plate net and every capacitor that joins
* it to sum.

.include $ROOT/build/spice/chargeamp_bench.spice

* ------------------------------------------------------------------------------
* Supply, bias and sensor
* ------------------------------------------------------------------------------
Vdd      vdd  0  {vdd}
Vss      vss  0  0
Vcm      vcm  0  {common_mode * vdd}
Ibias    vdd  ibias  {ibias}

.param delta = {sense < 0 ? delta_min : delta_max}
Vsen_meas  sensor_top  sensor_plate  0
Csen       sensor_plate  sum  {c0 + delta}

Xdut   vdd vss vcm ibias phi_s phi_t phi_p rst sum sensor_top out  chargeamp
Ccmp   out  0  {comparator}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* One sample phase, one transfer and the next sample phase, which holds the
* charge that the transfer left on Cint.
.param edge     = 1n
.param transfer = {phase + non_overlap}
.param next     = {period}
.param stop     = {period + phase}
.param start_at = {phase - 10n}
.param moved_at = {transfer + phase - 10n}
.param held_at  = {stop - 10n}
.param open_at  = {transfer + phase}
.csparam stop     = {stop}
.csparam open_at  = {open_at}
.csparam start_at = {start_at}
.csparam moved_at = {moved_at}
.csparam held_at  = {held_at}

Vphis  phi_s  0  pwl(0 {vdd}  {phase} {vdd}  {phase + edge} 0  {next} 0  {next + edge} {vdd})
Vphit  phi_t  0  pwl(0 0  {transfer} 0  {transfer + edge} {vdd}  {transfer + phase} {vdd}
+                    {transfer + phase + edge} 0)
Vphip  phi_p  0  pwl(0 0  {transfer + plate_delay} 0  {transfer + plate_delay + edge} {vdd}
+                    {next + plate_delay} {vdd}  {next + plate_delay + edge} 0)
Vrst   rst    0  0

* ------------------------------------------------------------------------------
* Preset
* ------------------------------------------------------------------------------
* Cint's floating plate starts at the detector threshold on the side that the
* step moves away from, so the transfer ends at the range edge.
.ic v(xdut.cint_top) = {common_mode * vdd - sense * vdd / 6}

.control
set num_threads=1
* A step of 1 ns holds the reference charge to the kit MIM model within 0.1 fC at tt,
* where 2 ns left it 0.26 fC short.
tran 1n $&stop

* range guard
* The guard ends where phi_t falls. From then on out is cut off from Cint, and
* the switch's charge on out's own capacitance is no output of the integrator.
meas tran out_min_v min v(out) from=0 to=$&open_at
meas tran out_max_v max v(out) from=0 to=$&open_at
if out_min_v < range_low
  echo Error: out fell to $&out_min_v V, below the sized range that starts at $&range_low V
end
if out_max_v > range_high
  echo Error: out rose to $&out_max_v V, above the sized range that ends at $&range_high V
end

* charge delivered into sum during the transfer, and moved onto Cint in the cycle
meas tran sensor_c integ i(vsen_meas) from=$&start_at to=$&moved_at
meas tran reference_c integ i(v.xdut.vref_meas) from=$&start_at to=$&moved_at

* voltage across Cref at both ends of the same window
let reference_v = v(xdut.cref_top) - v(sum)
meas tran reference_start_v find reference_v at=$&start_at
meas tran reference_end_v find reference_v at=$&moved_at
meas tran integrator_c integ i(v.xdut.vint_meas) from=$&start_at to=$&held_at
meas tran end_v find v(out) at=$&moved_at
.endc
