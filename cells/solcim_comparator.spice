.subckt solcim_comparator inp inn clk outp outn vdd vss

* Drawn by layout/draw_comparator.py; every column deck simulates the extracted layout.
* The drawn cell is two halves, the second turned by 180 degrees about the centre with the
* sides exchanged, so the clock inverters and the tail are split into halves a and b. The two
* clkb inverters drive one net, so that both sides' resets release together: with a clkb a
* side, the inverters' mismatch gave an offset sigma of 8.7 mV at 0.02 V. Devices are written finger by finger as drawn, so that
* each finger draws its own mismatch. Wire loads come from the extracted layout, not from here.

* CLOCK DRIVERS
* The reset gates and the tail gate have their own inverters, skewed so that the resets release
* before the tail conducts and the tail turns off before the resets close, at every corner.
xckp_a clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; slow rise, resets close after the tail is off
xckn_a clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; fast fall, resets release first
xtgp_a tailgate_a clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; fast rise, tail off first
xtgn_a tailgate_a clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; slow fall, tail on after the resets release
xckp_b clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckn_b clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgp_b tailgate_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtgn_b tailgate_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TAIL
xtail_a tail tailgate_a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; half the current limit: energy rises with the tail's current, and L 2.5 took 0.055 pJ a decision less than L 2
xtail_b tail tailgate_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT PAIR
* The pair's well is on vdd. At a 0.02 V input the reverse body bias raises the pair's threshold
* by about 0.2 V, so the pair stays in saturation while dp and dn climb to the latch pmos threshold.
* With the well on the tail the pair was in triode there and the offset sigma was twice as large.
* Eight fingers a side, 20 um2 a side: four two-finger units, placed ABBA over BAAB.
xinp1 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08   ; 2.5 um2 a finger, 20 um2 a side, 2.9 mV of the offset
xinp2 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xinp3 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xinp4 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xinp5 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xinp6 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xinp7 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xinp8 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xinn1 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xinn2 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xinn3 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xinn4 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xinn5 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xinn6 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xinn7 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xinn8 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* LATCH
* A lower gate draws more current, so dn rises first when inp is above inn and its side (lp) wins.
* The latch pmos keep their wells on vdd. A well on the tail or on dp and dn lowers their threshold,
* and the pair then hands over to the latch with less gain, which was worse at both inputs tried.
xlatp_n1 ln lp dp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; W4 L0.5 a side in two fingers: W8 L1 took 0.05 pJ more and 7 ns longer, and L 0.5 keeps the offset at 0.02 V
xlatp_n2 ln lp dp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatp_p1 lp ln dn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatp_p2 lp ln dn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatn_n ln lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; engage after lp and ln have parted
xlatn_p lp ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET TO GROUND
xrstdp dp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum size: drain capacitance costs energy every decision
xrstln ln clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstdn dn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstlp lp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT NOR LATCH
* Both latch nodes are low through the reset phase, so the NOR pair holds the last decision.
* Its pmos are hvt because one of them is off at full drain voltage while the column idles, and a
* pfet_01v8 of this size leaks 21 nA there at ff_hot.
xsrp_a outp_stack ln vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; twice the nfet for the series stack
xsrp_b outp outn outp_stack vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsrp_c outp ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrp_d outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrn_a outn_stack lp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsrn_b outn outp outn_stack vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsrn_c outn lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrn_d outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
