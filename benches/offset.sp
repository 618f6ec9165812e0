* offset bench of chargeamp
* ------------------------------------------------------------------------------
* offset.sp    Residual offset after auto-zero, referred to capacitance
* ------------------------------------------------------------------------------
* benches/offset.py runs this body once a sample, with the sizer's Cref at tt as
* reference, the step of dC as step, and the corner's sized range as range_low
* and range_high.

.include $ROOT/build/spice/chargeamp_bench.spice

* ------------------------------------------------------------------------------
* Supply, bias and sensor
* ------------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vss    vss  0  0
Vcm    vcm  0  {common_mode * vdd}
Ibias  vdd  ibias  {ibias}

.param delta = 0
Csen   sensor_top  sum  {reference + delta}

Xdut   vdd vss vcm ibias phi_s phi_t phi_p rst sum sensor_top out  chargeamp
Ccmp   out  0  {comparator}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Four cycles of the 200 kHz clock. rst is high through the first sample phase
* and falls 200 ns before it ends, while the sample loop still holds sum. Each
* output is read 10 ns before phi_t falls.
.param edge     = 1n
.param cycles   = 4
.param stop     = {cycles * period}
.param reset_at = {phase - 200n}
.param read_1   = {1 * period - non_overlap - 10n}
.param read_2   = {2 * period - non_overlap - 10n}
.param read_3   = {3 * period - non_overlap - 10n}
.param read_4   = {4 * period - non_overlap - 10n}
.csparam stop   = {stop}
.csparam read_1 = {read_1}
.csparam read_2 = {read_2}
.csparam read_3 = {read_3}
.csparam read_4 = {read_4}

Vphis  phi_s  0  pulse({vdd} 0 {phase} {edge} {edge} {period - phase - edge} {period})
Vphit  phi_t  0  pulse(0 {vdd} {phase + non_overlap} {edge} {edge} {phase - edge} {period})
Vphip  phi_p  0  pulse(0 {vdd} {phase + non_overlap + plate_delay} {edge} {edge}
+                      {period - phase - non_overlap - edge} {period})
Vrst   rst    0  pwl(0 {vdd}  {reset_at} {vdd}  {reset_at + edge} 0)

.control
set num_threads=1

* Between the phase edges, which are breakpoints, ngspice chooses its own step
* up to 20 ns; a forced step of 2 ns made a sample six times as long.
foreach run zero step
  if $run eq step
    alterparam delta = $&step
    reset
  end
  tran 20n $&stop

  * range guard
  meas tran out_min_v min v(out)
  meas tran out_max_v max v(out)
  if out_min_v < range_low
    echo Error: out fell to $&out_min_v V, below the sized range that starts at $&range_low V
  end
  if out_max_v > range_high
    echo Error: out rose to $&out_max_v V, above the sized range that ends at $&range_high V
  end
  echo {$run}_min_v = $&out_min_v
  echo {$run}_max_v = $&out_max_v

  * Held output at the end of each transfer, and the mean step from the second to
  * the fourth, taken here so that it keeps its own six digits.
  meas tran held_1 find v(out) at=$&read_1
  meas tran held_2 find v(out) at=$&read_2
  meas tran held_3 find v(out) at=$&read_3
  meas tran held_4 find v(out) at=$&read_4
  let mean_step = (held_4 - held_1) / 3
  echo {$run}_step_v = $&mean_step
end
.endc
