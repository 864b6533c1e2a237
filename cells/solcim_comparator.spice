.subckt solcim_comparator inp inn clk outp outn vdd vss

* CLOCK INVERTER
xckp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; pulls the reset gates up within 1 ns
xckn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; releases the reset before the tail carries current

* TAIL
* The tail is a current limit, not a switch. The pair then runs near weak inversion, so its gain
* before the latch engages is high, and the plates give up the pair's channel charge at the rate
* this device allows, which keeps the kickback common.
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; hvt for idle leakage at ff_hot, 1/0.5 for latch time under 15 ns at fs_hot

* INPUT PAIR
* The well of each pair device is tied to tail, not vdd, because the body effect would leave a
* pfet with no current at sf, 0 C and 1.62 V when the plates sit at 0.75 V.
xinp1 dp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; 20 um2 a side, about 2.6 mV of the offset, gate area sets the energy
xinp2 dp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn1 dn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn2 dn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* LATCH
* A lower gate draws more current, so dn rises first when inp is above inn and its side (lp) wins.
* The latch pmos are lvt so that they engage while dp and dn are still below the limited tail at
* 0.02 V input, and the pair is still in saturation when they do.
xlatp_n ln lp dp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 4 um2, about 1.9 mV of the offset after the pair gain
xlatp_p lp ln dn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatn_n ln lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; small, these engage after the decision and add about 0.3 mV
xlatn_p lp ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET TO GROUND
xrstdp dp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, the reset phase lasts 50 ns and is off before the tail conducts
xrstdn dn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstlp lp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstln ln clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT NOR LATCH
* Both latch nodes are low through the reset phase, so the NOR pair holds the last decision.
xsrp_a outp_stack ln vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twice the nfet for the series stack
xsrp_b outp outn outp_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsrp_c outp ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrp_d outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrn_a outn_stack lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsrn_b outn outp outn_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsrn_c outn lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrn_d outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE ESTIMATES
cw_clkb clkb vss 3f   ; clock to the tail and four reset gates, wire estimate
cw_tail tail vss 3f   ; wire estimate
cw_dp dp vss 2f   ; wire estimate
cw_dn dn vss 2f   ; wire estimate
cw_lp lp vss 2f   ; latch to the NOR gates, wire estimate
cw_ln ln vss 2f   ; latch to the NOR gates, wire estimate
cw_outp outp vss 1f   ; wire estimate
cw_outn outn vss 1f   ; wire estimate
cw_well tail vss 13f   ; pair n-well to substrate, about 110 um2 of well, estimate

.ends
