* charge left on a held Cint plate when a transmission gate opens
* ------------------------------------------------------------------------------
* switch_injection.sp    Transfer-switch charge on a held Cint plate
* ------------------------------------------------------------------------------
* Run from the repository's root:
*   OMP_NUM_THREADS=1 ngspice -b doc/review_cases/switch_injection.sp
* The case of the second review of the plan, number 1: a gate of 2 um / 0.5 um
* thick-oxide fingers joins out to Cint's plate, whose other plate sits on the
* summing node at VCM. The gate opens in 1 ns, and the step of the held plate times
* Cint is the charge that stays in the integral. The transfer of dC = -100 fF at
* cap low moves (400 fF - 437.4 fF) x 3.6 V.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40
.param vdd=3.6 cint=1.312p vout=2.4

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vout    out     0       {vout}
Vsum    sum     0       {vdd/2}
Vphi    phi     0       pwl(0 {vdd} 100n {vdd} 101n 0)
Bphib   phib    0       v = {vdd} - v(phi)
Xn      out     phi     cint_top  0    sky130_fd_pr__nfet_g5v0d10v5  w=2  l=0.5
Xp      out     phib    cint_top  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=0.5
Cint    cint_top sum    {cint}

.control
let expected_fc = abs(400e-15 - 437.4e-15) * 3.6 * 1e15
print expected_fc
foreach level 0.75 1.8 2.4 2.85
  alterparam vout = $level
  reset
  tran 0.1n 300n
  meas tran held_before find v(cint_top) at=99n
  meas tran held_after  find v(cint_top) at=300n
  let charge_fc = (held_after - held_before) * 1.312e-12 * 1e15
  let error_pct = charge_fc / expected_fc * 100
  echo "out at $level V: charge_fc = $&charge_fc, error_pct = $&error_pct"
end
.endc

.end
