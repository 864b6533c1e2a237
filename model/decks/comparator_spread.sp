comparator thresholds of mismatch samples from one staircase, at the common mode cm

* The kit draws a mismatch for every device instance from the fixed seed of the run.
.param mc_mm_switch=1
.param cm=0.35 centre=0 step=2m half=8

* SUPPLY
vsup vdd 0 {vdd}

* PLATES AND CLOCK
* The difference rises by step each cycle, from centre - half*step to centre + half*step.
bstair_p srcp 0 v = {cm} + 0.5*({centre} + {step}*(floor(time/100n) - {half}))
bstair_n srcn 0 v = {cm} - 0.5*({centre} + {step}*(floor(time/100n) - {half}))
vclk clksrc 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)

* ONE SAMPLE
* Each comparator has its own plates, so no kickback reaches another sample.
.subckt sample srcp srcn clksrc vdd
rinp srcp inp 1k
rinn srcn inn 1k
cplate_p inp 0 2p
cplate_n inn 0 2p
rclk clksrc clk 1k
xdut inp inn clk outp outn vdd 0 solcim_comparator
xlp_p loadp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp_n loadp outp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xln_p loadn outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln_n loadn outn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
cwire_p outp 0 2f
cwire_n outn 0 2f
.ends

.end
