* ------------------------------------------------------------------------------
* ota_fingers.cir    One finger of each OTA device at its bias
* ------------------------------------------------------------------------------
* Included by the points decks, which set the corner and {vdd}. Each finger
* carries its share of its branch current from an ideal source. A servo of gain
* 1e5 on a finger's gate holds its drain at the node that it shares in the OTA.

.param vcm = {vdd/2}

* ------------------------------------------------------------------------------
* Rails and inputs
* ------------------------------------------------------------------------------
Vdd                  vdd                0                   {vdd}
Vinp                 inp                0                   dc {vcm}  ac 0
Vout                 out                0                   dc {vcm}  ac 1

* ------------------------------------------------------------------------------
* Bias branches
* ------------------------------------------------------------------------------
* vbn2 from three stacked diode fingers at 0.25 uA
Ivbn2                vdd                vbn2                0.25u
Xvbn2_diode_top      vbn2               vbn2                vbn2_m1           0     sky130_fd_pr__nfet_g5v0d10v5  w=2  l=20
Xvbn2_diode_middle   vbn2_m1            vbn2                vbn2_m2           0     sky130_fd_pr__nfet_g5v0d10v5  w=2  l=20
Xvbn2_diode_bottom   vbn2_m2            vbn2                0                 0     sky130_fd_pr__nfet_g5v0d10v5  w=2  l=20

* vbp2 from one diode finger at 0.5 uA
Ivbp2                vbp2               0                   0.5u
Xvbp2_diode          vbp2               vbp2                vdd               vdd   sky130_fd_pr__pfet_g5v0d10v5  w=2  l=20

* ------------------------------------------------------------------------------
* Folding branch, 0.25 uA a finger
* ------------------------------------------------------------------------------
* cascodes, setting the folding nodes fb and pb
Incas                fb                 0                   0.25u
Xncas_b              out                vbn2                fb                0     sky130_fd_pr__nfet_g5v0d10v5  w=2  l=2
Ipcas                vdd                pb                  0.25u
Xpcas_b              out                vbp2                pb                vdd   sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4

* sink, drain held at fb
Isink                0                  sink_drain          0.25u
Esink                sink_gate          0                   sink_drain        fb    1e5
Xsink_b              sink_drain         sink_gate           0                 0     sky130_fd_pr__nfet_g5v0d10v5  w=2  l=4

* top source, drain held at pb
Itop                 top_drain          0                   0.25u
Etop                 top_gate           0                   top_drain         pb    1e5
Xtop_b               top_drain          top_gate            vdd               vdd   sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
* input finger, 1.0 uA over 8 fingers, drain held at fb
* Ctail makes the tail an AC ground, so that inp sees the whole gate capacitance.
Iin                  vdd                tail                125n
Ctail                tail               0                   1
Ein                  in_drain           0                   fb                0     1
Xin_b                in_drain           inp                 tail              tail  sky130_fd_pr__pfet_g5v0d10v5  w=2  l=1.5

* tail finger, 2.0 uA over 8 fingers, drain held at tail
Itail                tail_drain         0                   0.25u
Etail                tail_gate          0                   tail_drain        tail  1e5
Xtail                tail_drain         tail_gate           vdd               vdd   sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4

* ------------------------------------------------------------------------------
* Saturation sweep, 0.25 uA a finger
* ------------------------------------------------------------------------------
* Vsweep sets each finger's |VDS|. The cascodes keep their sources at fb and pb,
* so that they see the body bias that they have in the OTA.
Vsweep               sweep              0                   0.4

Esink_target         sink_target        0                   sweep             0     1
Isink_sweep          0                  sink_sweep_drain    0.25u
Esink_sweep          sink_sweep_gate    0                   sink_sweep_drain  sink_target  1e5
Xsink_sweep          sink_sweep_drain   sink_sweep_gate     0                 0     sky130_fd_pr__nfet_g5v0d10v5  w=2  l=4

Encas_source         ncas_sweep_source  0                   fb                0     1
Encas_target         ncas_target        ncas_sweep_source   sweep             0     1
Incas_sweep          0                  ncas_sweep_drain    0.25u
Encas_sweep          ncas_sweep_gate    0                   ncas_sweep_drain  ncas_target  1e5
Xncas_sweep          ncas_sweep_drain   ncas_sweep_gate     ncas_sweep_source 0     sky130_fd_pr__nfet_g5v0d10v5  w=2  l=2

Etop_target          top_target         vdd                 sweep             0     -1
Itop_sweep           top_sweep_drain    0                   0.25u
Etop_sweep           top_sweep_gate     0                   top_sweep_drain   top_target   1e5
Xtop_sweep           top_sweep_drain    top_sweep_gate      vdd               vdd   sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4

Epcas_source         pcas_sweep_source  0                   pb                0     1
Epcas_target         pcas_target        pcas_sweep_source   sweep             0     -1
Ipcas_sweep          pcas_sweep_drain   0                   0.25u
Epcas_sweep          pcas_sweep_gate    0                   pcas_sweep_drain  pcas_target  1e5
Xpcas_sweep          pcas_sweep_drain   pcas_sweep_gate     pcas_sweep_source vdd   sky130_fd_pr__pfet_g5v0d10v5  w=2  l=4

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
  strcmp differs $type nfet
  if $differs = 0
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
    let isub_id  = abs(@{$device}[isub] / @{$device}[id])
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
    echo "$finger isub_id = $&isub_id"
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
meas dc top_b_vds_sat_v  find v(sweep) when top_ratio=5  rise=1
meas dc pcas_b_vds_sat_v find v(sweep) when pcas_ratio=5 rise=1
.endc
