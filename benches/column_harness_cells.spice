* Including decks give the sources named *_drive and tie or drive vref_dac.
.include $ROOT/cells/solcim_column.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvlogic vlogic 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 100

* DRIVES
* Every input reaches its pin through 1 kOhm from a source named *_drive.
rclk clk_drive clk_pin 1k
rrst_n rst_n_drive rst_n_pin 1k
rstart start_drive start_pin 1k
raccumulate accumulate_drive accumulate_pin 1k
ract0 act0_drive act0_pin 1k
ract1 act1_drive act1_pin 1k
ract2 act2_drive act2_pin 1k
ract3 act3_drive act3_pin 1k
ract4 act4_drive act4_pin 1k
ract5 act5_drive act5_pin 1k
ract6 act6_drive act6_pin 1k
ract7 act7_drive act7_pin 1k
rwl0 wl0_drive wl0 1k
rwl1 wl1_drive wl1 1k
rwl2 wl2_drive wl2 1k
rwl3 wl3_drive wl3 1k
rwl4 wl4_drive wl4 1k
rwl5 wl5_drive wl5 1k
rwl6 wl6_drive wl6 1k
rwl7 wl7_drive wl7 1k
rbl0 bl0_drive bl0 1k
rbl1 bl1_drive bl1 1k
rbl2 bl2_drive bl2 1k
rbl3 bl3_drive bl3 1k
rblb0 blb0_drive blb0 1k
rblb1 blb1_drive blb1 1k
rblb2 blb2_drive blb2 1k
rblb3 blb3_drive blb3 1k

* LOGIC INPUTS
* The clock and the decision enter the logic through kit cells on its supply.
xclk_buffer clk_pin 0 0 vlogic vlogic clk_logic sky130_fd_sc_hd__clkbuf_1
xdec_buffer dec 0 0 vlogic vlogic dec_logic sky130_fd_sc_hd__buf_1

* CONVERSION LOGIC
* The synthesised netlist (make synth) at transistor level on the logic supply. Its pins follow
* the RTL's port order. code, sum and done swing to the logic supply here, not to 1 V as from d_cosim.
.include $ROOT/build/logic/solcim_sar.spice
xlogic clk_logic rst_n_pin start_pin accumulate_pin act7_pin act6_pin act5_pin act4_pin act3_pin act2_pin act1_pin act0_pin
+ dec_logic
+ l_act_row7 l_act_row6 l_act_row5 l_act_row4 l_act_row3 l_act_row2 l_act_row1 l_act_row0 l_eval
+ l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 l_rst l_rstb l_comp_clk
+ code6 code5 code4 code3 code2 code1 code0
+ sum10 sum9 sum8 sum7 sum6 sum5 sum4 sum3 sum2 sum1 sum0 done vlogic 0 solcim_sar

* LOGIC OUTPUTS
* Each output drives the column through a buffer on the logic supply.
xbuffer_act_row0 l_act_row0 0 0 vlogic vlogic act_row0 sky130_fd_sc_hd__buf_2
xbuffer_act_row1 l_act_row1 0 0 vlogic vlogic act_row1 sky130_fd_sc_hd__buf_2
xbuffer_act_row2 l_act_row2 0 0 vlogic vlogic act_row2 sky130_fd_sc_hd__buf_2
xbuffer_act_row3 l_act_row3 0 0 vlogic vlogic act_row3 sky130_fd_sc_hd__buf_2
xbuffer_act_row4 l_act_row4 0 0 vlogic vlogic act_row4 sky130_fd_sc_hd__buf_2
xbuffer_act_row5 l_act_row5 0 0 vlogic vlogic act_row5 sky130_fd_sc_hd__buf_2
xbuffer_act_row6 l_act_row6 0 0 vlogic vlogic act_row6 sky130_fd_sc_hd__buf_2
xbuffer_act_row7 l_act_row7 0 0 vlogic vlogic act_row7 sky130_fd_sc_hd__buf_2
xbuffer_eval l_eval 0 0 vlogic vlogic eval sky130_fd_sc_hd__buf_2
xbuffer_dac0 l_dac0 0 0 vlogic vlogic dac0 sky130_fd_sc_hd__buf_2
xbuffer_dac1 l_dac1 0 0 vlogic vlogic dac1 sky130_fd_sc_hd__buf_2
xbuffer_dac2 l_dac2 0 0 vlogic vlogic dac2 sky130_fd_sc_hd__buf_2
xbuffer_dac3 l_dac3 0 0 vlogic vlogic dac3 sky130_fd_sc_hd__buf_2
xbuffer_dac4 l_dac4 0 0 vlogic vlogic dac4 sky130_fd_sc_hd__buf_2
xbuffer_dac5 l_dac5 0 0 vlogic vlogic dac5 sky130_fd_sc_hd__buf_2
xbuffer_dac6 l_dac6 0 0 vlogic vlogic dac6 sky130_fd_sc_hd__buf_2
xbuffer_rst l_rst 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2
xbuffer_rstb l_rstb 0 0 vlogic vlogic rstb sky130_fd_sc_hd__buf_2
xbuffer_comp_clk l_comp_clk 0 0 vlogic vlogic comp_clk sky130_fd_sc_hd__buf_2

* COLUMN
xcolumn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3
+ act_row0 act_row1 act_row2 act_row3 act_row4 act_row5 act_row6 act_row7
+ eval dac0 dac1 dac2 dac3 dac4 dac5 dac6 rst rstb comp_clk dec vdd vref vref_dac 0 solcim_column
