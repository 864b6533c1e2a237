.subckt solcim_plate_driver a b bot vdd vref vss

* NAND IN THE VDD DOMAIN
xpa nand a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long channel for standby leakage
xpb nand b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna nand a stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb stack b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BOTTOM-PLATE INVERTER FROM VREF
* Both devices are sized for about 1 kOhm, so 8 units follow the comparator's
* kickback within 0.1 ns. Slower drivers let the DAC plate, with more units a
* driver, jump further than the column plate while the latch decides.
xpbot bot nand vref vref sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; 0.15 um for overdrive from 1.2 V at sf_cold
xnbot bot nand vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* WIRE ESTIMATES
cw_nand nand vss 0.5f   ; NAND to inverter, wire estimate

.ends
