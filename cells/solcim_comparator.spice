.subckt solcim_comparator inp inn clk outp outn vdd vss

* CLOCK INVERTER
* clkb falls slowly, so both plates take the pair's channel charge at a rate
* that their bottom-plate drivers can follow, and the kickback stays common.
xckp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; pulls the reset gates up within 1 ns
xckn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long, so the tail turns on over about 2 ns

* TAIL
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; hvt for idle leakage at ff_hot, wide for a drop under 15 mV at sf_cold and ss_cold

* INPUT PAIR
* The well of each pair device is tied to tail, not vdd, because the body effect would leave a
* pfet with no current at sf, 0 C and 1.62 V when the plates sit at 0.75 V.
xinp1 dp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; 24 um2 a side for offset, 2 um against short-channel spread
xinp2 dp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinn1 dn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinn2 dn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LATCH
* A lower gate draws more current, so dn rises first when inp is above inn and its side (lp) wins.
xlatp_n ln lp dp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 1 um2 keeps its offset near 6 mV before the pair gain
xlatp_p lp ln dn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatn_n ln lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 0.5 um2, since a minimum nfet has 55 mV of threshold spread
xlatn_p lp ln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET TO GROUND
xrstdp dp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, the reset phase lasts 50 ns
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
cw_well tail vss 15f   ; pair n-well to substrate, about 130 um2 of well, estimate

.ends
