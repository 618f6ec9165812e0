* ------------------------------------------------------------------------------
* chargeamp_bench.spice    Bench include beside check_predictions.json
* ------------------------------------------------------------------------------
* Written by hand in the form that hastesizer build writes, with the load that
* benches/ac.sp held when check_predictions.json was made: C0 = 500 fF,
* Cp = 100 fF, two Cref and six Cint units of 11.03 um, 50 fF for the comparator,
* 0.5 uA and VCM at VDD/2. The transfer network of benches/loop_network.sp takes
* the MIM side, the plate resistor of the default design at 0.35 um by 17.5 um,
* and 3.4 fF and 6.7 fF of switch capacitance on sum and out. The switch cells
* of benches/sample_loop.sp are the block's, at 0.42 um fingers.

.param c0               = 5e-13
.param comparator       = 5e-14
.param cp               = 1e-13
.param ibias            = 5e-07
.param common_mode      = 0.5
.param mim_side         = 11.03
.param switch_summing   = 3.4e-15
.param switch_output    = 6.7e-15

.subckt integrator_load out
XCint_1  series out  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCint_2  series out  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCint_3  series out  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCint_4  series out  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCint_5  series out  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCint_6  series out  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCref_1  series 0    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCref_2  series 0    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Csen     series 0    {c0}
Cp       series 0    {cp}
Ccmp     out    0    {comparator}
Rseries  series 0    1e15
.ends integrator_load

.subckt transfer_capacitors sum out cref_top
XCint_1  sum out       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCint_2  sum out       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCint_3  sum out       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCint_4  sum out       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCint_5  sum out       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCint_6  sum out       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCref_1  sum cref_top  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCref_2  sum cref_top  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends transfer_capacitors

.subckt plate_resistor first second
XR  first second 0  sky130_fd_pr__res_xhigh_po_0p35 l=17.5
.ends plate_resistor

.subckt bench_switch driven held on off vdd vss
XMpass_n_1               held on driven vss                   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.0588 pd=0.7 as=0.1197 ps=1.41
XMpass_n_2               held on driven vss                   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.0588 pd=0.7 as=0.1197 ps=1.41
XMpass_p_1               held off driven vdd                  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.0588 pd=0.7 as=0.1197 ps=1.41
XMpass_p_2               held off driven vdd                  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.0588 pd=0.7 as=0.1197 ps=1.41
XMdummy_n_1              held off held vss                    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41
XMdummy_p_1              held on held vdd                     sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41
.ends bench_switch

.subckt bench_reset sum cint_top on off vdd vss
XMpass_n_1               sum on cint_top vss                  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41
XMpass_p_1               sum off cint_top vdd                 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41
.ends bench_reset
