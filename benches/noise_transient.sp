* noise_transient bench of chargeamp
* ------------------------------------------------------------------------------
* noise_transient.sp    Charge noise of many transfers in a transient run
* ------------------------------------------------------------------------------
* benches/noise_transient.py runs this body with the OTA's input noise as a PWL
* source in noise_source.spice, sampled every source_step, the sizer's Cref at tt
* as reference, the count of cycles and the corner's sized range.

.include $ROOT/build/spice/chargeamp_bench.spice

* ------------------------------------------------------------------------------
* Supply, bias and sensor
* ------------------------------------------------------------------------------
* The kit's devices carry no noise in a transient run, so the OTA's input noise
* is a source in series with its non-inverting input, which the block takes from
* its vcm pin alone.
Vdd     vdd        0  {vdd}
Vss     vss        0  0
Vcm     vcm_clean  0  {common_mode * vdd}
.include noise_source.spice
Ibias   vdd  ibias  {ibias}

Csen   sensor_top  sum  {reference}

Xdut   vdd vss vcm ibias phi_s phi_t phi_p rst sum sensor_top out  chargeamp
Ccmp   out  0  {comparator}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The clock of the offset bench, for cycles periods; rst is high through the
* first sample phase.
.param edge     = 1n
.param stop     = {cycles * period}
.param reset_at = {phase - 200n}
.param first    = {period - non_overlap - 10n}
.csparam stop   = {stop}
.csparam first  = {first}
.csparam period = {period}

Vphis  phi_s  0  pulse({vdd} 0 {phase} {edge} {edge} {period - phase - edge} {period})
Vphit  phi_t  0  pulse(0 {vdd} {phase + non_overlap} {edge} {edge} {phase - edge} {period})
Vphip  phi_p  0  pulse(0 {vdd} {phase + non_overlap + plate_delay} {edge} {edge}
+                      {period - phase - non_overlap - edge} {period})
Vrst   rst    0  pwl(0 {vdd}  {reset_at} {vdd}  {reset_at + edge} 0)

.control
set num_threads=1
tran $&source_step $&stop

* range guard
meas tran out_min_v min v(out)
meas tran out_max_v max v(out)
if out_min_v < range_low
  echo Error: out fell to $&out_min_v V, below the sized range that starts at $&range_low V
end
if out_max_v > range_high
  echo Error: out rose to $&out_max_v V, above the sized range that ends at $&range_high V
end

* held output 10 ns before each transfer ends, one line a transfer
let read = first
while read < stop
  meas tran held find v(out) at=$&read
  echo held_v = $&held
  let read = read + period
end
.endc
