* Written by hastesizer draw from the hand-sized start design; kept as a test input of the prediction check.
* ------------------------------------------------------------------------------
* chargeamp_ota.spice    Schematic of chargeamp_ota, written by hastesizer
* ------------------------------------------------------------------------------

.subckt chargeamp_ota vdd vss inp inn out ibias
XMin_a_1                 fa inp tail tail                     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMin_a_2                 fa inp tail tail                     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMin_a_3                 fa inp tail tail                     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMin_a_4                 fa inp tail tail                     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMin_a_5                 fa inp tail tail                     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMin_a_6                 fa inp tail tail                     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMin_a_7                 fa inp tail tail                     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMin_a_8                 fa inp tail tail                     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMin_b_1                 fb inn tail tail                     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMin_b_2                 fb inn tail tail                     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMin_b_3                 fb inn tail tail                     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMin_b_4                 fb inn tail tail                     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMin_b_5                 fb inn tail tail                     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMin_b_6                 fb inn tail tail                     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMin_b_7                 fb inn tail tail                     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMin_b_8                 fb inn tail tail                     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMin_dummy_1             tail tail tail tail                  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMin_dummy_2             tail tail tail tail                  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMin_dummy_3             tail tail tail tail                  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMin_dummy_4             tail tail tail tail                  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5
XMtail_1                 tail vbp1 vdd vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMtail_2                 tail vbp1 vdd vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMtail_3                 tail vbp1 vdd vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMtail_4                 tail vbp1 vdd vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMtail_5                 tail vbp1 vdd vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMtail_6                 tail vbp1 vdd vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMtail_7                 tail vbp1 vdd vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMtail_8                 tail vbp1 vdd vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMsink_a_1               fa ibias vss vss                     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMsink_a_2               fa ibias vss vss                     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMsink_a_3               fa ibias vss vss                     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMsink_a_4               fa ibias vss vss                     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMsink_a_5               fa ibias vss vss                     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMsink_a_6               fa ibias vss vss                     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMsink_a_7               fa ibias vss vss                     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMsink_a_8               fa ibias vss vss                     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMsink_b_1               fb ibias vss vss                     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMsink_b_2               fb ibias vss vss                     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMsink_b_3               fb ibias vss vss                     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMsink_b_4               fb ibias vss vss                     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMsink_b_5               fb ibias vss vss                     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMsink_b_6               fb ibias vss vss                     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMsink_b_7               fb ibias vss vss                     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMsink_b_8               fb ibias vss vss                     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMncas_a_1               mirror vbn2 fa vss                   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMncas_a_2               mirror vbn2 fa vss                   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMncas_a_3               mirror vbn2 fa vss                   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMncas_a_4               mirror vbn2 fa vss                   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMncas_b_1               out vbn2 fb vss                      sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMncas_b_2               out vbn2 fb vss                      sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMncas_b_3               out vbn2 fb vss                      sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMncas_b_4               out vbn2 fb vss                      sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMpcas_a_1               mirror vbp2 pa vdd                   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMpcas_a_2               mirror vbp2 pa vdd                   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMpcas_a_3               mirror vbp2 pa vdd                   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMpcas_a_4               mirror vbp2 pa vdd                   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMpcas_b_1               out vbp2 pb vdd                      sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMpcas_b_2               out vbp2 pb vdd                      sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMpcas_b_3               out vbp2 pb vdd                      sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMpcas_b_4               out vbp2 pb vdd                      sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMtop_a_1                pa mirror vdd vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMtop_a_2                pa mirror vdd vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMtop_a_3                pa mirror vdd vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMtop_a_4                pa mirror vdd vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMtop_b_1                pb mirror vdd vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMtop_b_2                pb mirror vdd vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMtop_b_3                pb mirror vdd vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMtop_b_4                pb mirror vdd vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMref_1                  nref ibias vss vss                   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMref_2                  nref ibias vss vss                   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMref_cascode_1          ibias vbn2 nref vss                  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMref_cascode_2          ibias vbn2 nref vss                  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMvbp1_sink_1            nb1 ibias vss vss                    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMvbp1_sink_2            nb1 ibias vss vss                    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMvbp1_sink_cascode_1    vbp1 vbn2 nb1 vss                    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMvbp1_sink_cascode_2    vbp1 vbn2 nb1 vss                    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMvbp1_diode_cascode_1   vbp1 vbp2 pb1 vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMvbp1_diode_cascode_2   vbp1 vbp2 pb1 vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMvbp1_diode_1           pb1 vbp1 vdd vdd                     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMvbp1_diode_2           pb1 vbp1 vdd vdd                     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMvbn2_source_1          vbn2 vbp1 vdd vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMvbn2_diode_top_1       vbn2 vbn2 vbn2_m1 vss                sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XMvbn2_diode_middle_1    vbn2_m1 vbn2 vbn2_m2 vss             sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XMvbn2_diode_bottom_1    vbn2_m2 vbn2 vss vss                 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20
XMvbp2_sink_1            vbp2 ibias vss vss                   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMvbp2_sink_2            vbp2 ibias vss vss                   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XMvbp2_diode_1           vbp2 vbp2 vdd vdd                    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20
XMstartup_1              vbp1 ibias vbn2 vss                  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends chargeamp_ota
