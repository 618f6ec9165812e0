* hand check of the ac bench from the operating point
* ------------------------------------------------------------------------------
* hand_check.sp    Gain and UGF of chargeamp_ota from its operating point
* ------------------------------------------------------------------------------
* Run from the repository's root after make:
*   OMP_NUM_THREADS=1 ngspice -b doc/ota_report/hand_check.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=3.3
.include build/spice/chargeamp_ota.spice

* ------------------------------------------------------------------------------
* Follower at VCM, as in the ac bench
* ------------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vss    vss  0  0
Ibias  vdd  ibias  0.5u
Vcm    inp  0  {vdd/2}
Xota   vdd  vss  inp  out  out  ibias  chargeamp_ota

.control
op

* sums over fingers, as many as specs/ota_start.toml gives each device
* tests/test_hand_check.py fails when a count here and in the design differ.
let gm_in = 0
let gm_in = gm_in + @m.xota.xmin_b_1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm_in = gm_in + @m.xota.xmin_b_2.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm_in = gm_in + @m.xota.xmin_b_3.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm_in = gm_in + @m.xota.xmin_b_4.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm_in = gm_in + @m.xota.xmin_b_5.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm_in = gm_in + @m.xota.xmin_b_6.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm_in = gm_in + @m.xota.xmin_b_7.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm_in = gm_in + @m.xota.xmin_b_8.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds_in = 0
let gds_in = gds_in + @m.xota.xmin_b_1.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_in = gds_in + @m.xota.xmin_b_2.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_in = gds_in + @m.xota.xmin_b_3.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_in = gds_in + @m.xota.xmin_b_4.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_in = gds_in + @m.xota.xmin_b_5.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_in = gds_in + @m.xota.xmin_b_6.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_in = gds_in + @m.xota.xmin_b_7.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_in = gds_in + @m.xota.xmin_b_8.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_sink = 0
let gds_sink = gds_sink + @m.xota.xmsink_b_1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_sink = gds_sink + @m.xota.xmsink_b_2.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_sink = gds_sink + @m.xota.xmsink_b_3.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_sink = gds_sink + @m.xota.xmsink_b_4.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_sink = gds_sink + @m.xota.xmsink_b_5.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_sink = gds_sink + @m.xota.xmsink_b_6.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_sink = gds_sink + @m.xota.xmsink_b_7.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_sink = gds_sink + @m.xota.xmsink_b_8.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gm_nc = 0
let gm_nc = gm_nc + @m.xota.xmncas_b_1.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xota.xmncas_b_1.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gm_nc = gm_nc + @m.xota.xmncas_b_2.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xota.xmncas_b_2.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gm_nc = gm_nc + @m.xota.xmncas_b_3.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xota.xmncas_b_3.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gm_nc = gm_nc + @m.xota.xmncas_b_4.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xota.xmncas_b_4.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gds_nc = 0
let gds_nc = gds_nc + @m.xota.xmncas_b_1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_nc = gds_nc + @m.xota.xmncas_b_2.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_nc = gds_nc + @m.xota.xmncas_b_3.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_nc = gds_nc + @m.xota.xmncas_b_4.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gm_pc = 0
let gm_pc = gm_pc + @m.xota.xmpcas_b_1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xota.xmpcas_b_1.msky130_fd_pr__pfet_g5v0d10v5[gmbs]
let gm_pc = gm_pc + @m.xota.xmpcas_b_2.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xota.xmpcas_b_2.msky130_fd_pr__pfet_g5v0d10v5[gmbs]
let gm_pc = gm_pc + @m.xota.xmpcas_b_3.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xota.xmpcas_b_3.msky130_fd_pr__pfet_g5v0d10v5[gmbs]
let gm_pc = gm_pc + @m.xota.xmpcas_b_4.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xota.xmpcas_b_4.msky130_fd_pr__pfet_g5v0d10v5[gmbs]
let gds_pc = 0
let gds_pc = gds_pc + @m.xota.xmpcas_b_1.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_pc = gds_pc + @m.xota.xmpcas_b_2.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_pc = gds_pc + @m.xota.xmpcas_b_3.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_pc = gds_pc + @m.xota.xmpcas_b_4.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_top = 0
let gds_top = gds_top + @m.xota.xmtop_b_1.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_top = gds_top + @m.xota.xmtop_b_2.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_top = gds_top + @m.xota.xmtop_b_3.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gds_top = gds_top + @m.xota.xmtop_b_4.msky130_fd_pr__pfet_g5v0d10v5[gds]
let c_out = 0
let c_out = c_out + @m.xota.xmncas_b_1.msky130_fd_pr__nfet_g5v0d10v5[cdd]
let c_out = c_out + @m.xota.xmncas_b_2.msky130_fd_pr__nfet_g5v0d10v5[cdd]
let c_out = c_out + @m.xota.xmncas_b_3.msky130_fd_pr__nfet_g5v0d10v5[cdd]
let c_out = c_out + @m.xota.xmncas_b_4.msky130_fd_pr__nfet_g5v0d10v5[cdd]
let c_out = c_out + @m.xota.xmpcas_b_1.msky130_fd_pr__pfet_g5v0d10v5[cdd]
let c_out = c_out + @m.xota.xmpcas_b_2.msky130_fd_pr__pfet_g5v0d10v5[cdd]
let c_out = c_out + @m.xota.xmpcas_b_3.msky130_fd_pr__pfet_g5v0d10v5[cdd]
let c_out = c_out + @m.xota.xmpcas_b_4.msky130_fd_pr__pfet_g5v0d10v5[cdd]

* output resistance of the two cascoded branches
let r_down = (gm_nc / gds_nc) / (gds_sink + gds_in)
let r_up = (gm_pc / gds_pc) / gds_top
let r_out = r_down * r_up / (r_down + r_up)

* integrator load of the ac bench, Cint in series with Csum, and the comparator
let c_load = 1.5e-12 * 1.1e-12 / 2.6e-12 + 50e-15 + c_out

let gm1_us = gm_in * 1e6
let r_out_gohm = r_out / 1e9
let c_load_pf = c_load * 1e12
let gain_hand_db = 20 * log10(gm_in * r_out)
let ugf_hand_mhz = gm_in / (2 * pi * c_load) / 1e6
print gm1_us
print r_out_gohm
print c_load_pf
print gain_hand_db
print ugf_hand_mhz
.endc

.end
