* ------------------------------------------------------------------------------
* ota_fingers.cir    One finger of each OTA device at its bias
* ------------------------------------------------------------------------------
* Included by the points decks, which set the corner and {vdd}. Each finger
* carries its share of the branch current from an ideal source. A gate held by
* a 1e5 servo sets a finger's current at a drain voltage copied from the node
* that it shares with the others in the OTA.

.param vcm = {vdd/2}

* ------------------------------------------------------------------------------
* Rails and inputs
* ------------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vinp   inp  0  dc {vcm}  ac 0
Vout   out  0  dc {vcm}  ac 1

* ------------------------------------------------------------------------------
* Bias branches
* ------------------------------------------------------------------------------
* vbn2: three stacked diode fingers at 0.25 uA
Ivbn2               vdd      vbn2     0.25u
Xvbn2_diode_top     vbn2     vbn2     vbn2_m1  0    sky130_fd_pr__nfet_g5v0d10v5  w=2  l=20
Xvbn2_diode_middle  vbn2_m1  vbn2     vbn2_m2  0    sky130_fd_pr__nfet_g5v0d10v5  w=2  l=20
Xvbn2_diode_bottom  vbn2_m2  vbn2     0        0    sky130_fd_pr__nfet_g5v0d10v5  w=2  l=20

* vbp2: one diode finger at 0.5 uA
Ivbp2               vbp2     0        0.5u
Xvbp2_diode         vbp2     vbp2     vdd      vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=20

* ------------------------------------------------------------------------------
* Folding branch, 0.25 uA a finger
* ------------------------------------------------------------------------------
* cascodes set the folding nodes fb and pb
Incas               fb       0        0.25u
Xncas_b             out      vbn2     fb       0    sky130_fd_pr__nfet_g5v0d10v5  w=2  l=2
Ipcas               vdd      pb       0.25u
Xpcas_b             out      vbp2     pb       vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4

* sink, drain held at fb
Isink               0        sink_d   0.25u
Esink               sink_g   0        sink_d   fb   1e5
Xsink_b             sink_d   sink_g   0        0    sky130_fd_pr__nfet_g5v0d10v5  w=2  l=4

* top source, drain held at pb
Itop                top_d    0        0.25u
Etop                top_g    0        top_d    pb   1e5
Xtop_b              top_d    top_g    vdd      vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
* pair finger at 0.75 uA over 8 fingers, drain held at fb
* Ctail makes the tail an AC ground, so that inp sees the whole gate capacitance.
Iin                 vdd      tail     93.75n
Ctail               tail     0        1
Ein                 in_d     0        fb       0    1
Xin_b               in_d     inp      tail     tail sky130_fd_pr__pfet_g5v0d10v5  w=2  l=1.5

* tail finger at 1.5 uA over 6 fingers, drain held at tail
Itail               tail_d   0        0.25u
Etail               tail_g   0        tail_d   tail 1e5
Xtail               tail_d   tail_g   vdd      vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4

* ------------------------------------------------------------------------------
* Saturation sweep, 0.25 uA a finger
* ------------------------------------------------------------------------------
* Vsweep sets each finger's |VDS|. The cascodes keep their sources at fb and pb,
* so that they see the body bias that they have in the OTA.
Vsweep              sweep    0        0.4

Esink_ref           sink_ref   0        sweep    0    1
Isink_sweep         0          sink_sd  0.25u
Esink_sweep         sink_sg    0        sink_sd  sink_ref  1e5
Xsink_sweep         sink_sd    sink_sg  0        0    sky130_fd_pr__nfet_g5v0d10v5  w=2  l=4

Encas_source        ncas_ss    0        fb       0    1
Encas_ref           ncas_ref   ncas_ss  sweep    0    1
Incas_sweep         0          ncas_sd  0.25u
Encas_sweep         ncas_sg    0        ncas_sd  ncas_ref  1e5
Xncas_sweep         ncas_sd    ncas_sg  ncas_ss  0    sky130_fd_pr__nfet_g5v0d10v5  w=2  l=2

Etop_ref            top_ref    vdd      sweep    0    -1
Itop_sweep          top_sd     0        0.25u
Etop_sweep          top_sg     0        top_sd   top_ref   1e5
Xtop_sweep          top_sd     top_sg   vdd      vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4

Epcas_source        pcas_ss    0        pb       0    1
Epcas_ref           pcas_ref   pcas_ss  sweep    0    -1
Ipcas_sweep         pcas_sd    0        0.25u
Epcas_sweep         pcas_sg    0        pcas_sd  pcas_ref  1e5
Xpcas_sweep         pcas_sd    pcas_sg  pcas_ss  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4

.control
* ------------------------------------------------------------------------------
* Operating points
* ------------------------------------------------------------------------------
op

let vbn2_v     = v(vbn2)
let vbp2_sg_v  = v(vdd) - v(vbp2)
let fb_v       = v(fb)
let pb_sd_v    = v(vdd) - v(pb)
let tail_v     = v(tail)
echo "vbn2_v = $&vbn2_v"
echo "vbp2_sg_v = $&vbp2_sg_v"
echo "fb_v = $&fb_v"
echo "pb_sd_v = $&pb_sd_v"
echo "tail_v = $&tail_v"

foreach type nfet pfet
  strcmp other $type nfet
  if $other = 0
    set fingers = ( ncas_b sink_b )
  else
    set fingers = ( in_b tail pcas_b top_b )
  end
  foreach finger $fingers
    set device = m.x{$finger}.msky130_fd_pr__{$type}_g5v0d10v5
    let id_na    = abs(@{$device}[id]) * 1e9
    let vgs_v    = abs(@{$device}[vgs])
    let vds_v    = abs(@{$device}[vds])
    let vsb_v    = abs(@{$device}[vbs])
    let gm_us    = @{$device}[gm] * 1e6
    let gmbs_us  = @{$device}[gmbs] * 1e6
    let gds_ns   = @{$device}[gds] * 1e9
    let gm_id    = gm_us / id_na * 1e3
    let id_gds_v = id_na / gds_ns
    let gain     = (gm_us + gmbs_us) / gds_ns * 1e3
    echo "$finger id_na = $&id_na"
    echo "$finger vgs_v = $&vgs_v"
    echo "$finger vds_v = $&vds_v"
    echo "$finger vsb_v = $&vsb_v"
    echo "$finger gm_us = $&gm_us"
    echo "$finger gmbs_us = $&gmbs_us"
    echo "$finger gds_ns = $&gds_ns"
    echo "$finger gm_id = $&gm_id"
    echo "$finger id_gds_v = $&id_gds_v"
    echo "$finger gain = $&gain"
  end
end

* ------------------------------------------------------------------------------
* Output and input capacitance at 1 MHz
* ------------------------------------------------------------------------------
ac lin 1 1meg 1meg
let out_ff = -imag(i(Vout)) / (2 * pi * 1meg) * 1e15
echo "out_ff = $&out_ff"

alter Vout acmag = 0
alter Vinp acmag = 1
ac lin 1 1meg 1meg
let inp_ff = -imag(i(Vinp)) / (2 * pi * 1meg) * 1e15
echo "inp_ff = $&inp_ff"

* ------------------------------------------------------------------------------
* |VDS| at which ID/gds reaches 5 V
* ------------------------------------------------------------------------------
save sweep @m.xsink_sweep.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xncas_sweep.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xtop_sweep.msky130_fd_pr__pfet_g5v0d10v5[gds] @m.xpcas_sweep.msky130_fd_pr__pfet_g5v0d10v5[gds]
dc Vsweep 0.05 1.0 0.005

let sink_ratio = 0.25u / @m.xsink_sweep.msky130_fd_pr__nfet_g5v0d10v5[gds]
let ncas_ratio = 0.25u / @m.xncas_sweep.msky130_fd_pr__nfet_g5v0d10v5[gds]
let top_ratio  = 0.25u / @m.xtop_sweep.msky130_fd_pr__pfet_g5v0d10v5[gds]
let pcas_ratio = 0.25u / @m.xpcas_sweep.msky130_fd_pr__pfet_g5v0d10v5[gds]
meas dc sink_b_vds_sat_v find v(sweep) when sink_ratio=5 rise=1
meas dc ncas_b_vds_sat_v find v(sweep) when ncas_ratio=5 rise=1
meas dc top_b_vds_sat_v find v(sweep) when top_ratio=5 rise=1
meas dc pcas_b_vds_sat_v find v(sweep) when pcas_ratio=5 rise=1
.endc
