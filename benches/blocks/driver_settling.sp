plate driver settling on eight units and the column plate

* SUPPLIES
vsup vdd 0 {vdd}
vref_source vref_src 0 {vref}
rref vref_src vref 100

* INPUTS
vb b_src 0 pwl(0 0 10n 0 11n {vdd})
rb b_src b 1k
va a_src 0 pwl(0 0 30n 0 31n {vdd} 130n {vdd} 131n 0)
ra a_src a 1k

* DEVICE UNDER TEST
xdut a b bot vdd vref 0 solcim_plate_driver

* EIGHT UNITS AND THE PLATE
xc0 plate bot sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc1 plate bot sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc2 plate bot sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc3 plate bot sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc4 plate bot sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc5 plate bot sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc6 plate bot sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xc7 plate bot sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
cplate plate 0 2p   ; stand-in for the rest of the column plate
cw_bot bot 0 16f   ; bottom-plate route of eight units, wire estimate

.save v(a) v(bot) v(vdd) v(vref_src)

.control
set num_threads=1
tran 0.05n 230n

* FINAL LEVELS
meas tran bot_high avg v(bot) from=120n to=130n
meas tran bot_low avg v(bot) from=220n to=230n
let half = v(vdd)[0] / 2
meas tran t_rise_in when v(a)=$&half rise=1
meas tran t_fall_in when v(a)=$&half fall=1

* LAST EXIT FROM THE 1.9 MV BAND
let band = v(vref_src)[0] / 640
let err_rise = abs(v(bot) - bot_high)
let err_fall = abs(v(bot) - bot_low)
meas tran t_rise_out when err_rise=$&band fall=last from=31n to=130n
meas tran t_fall_out when err_fall=$&band fall=last from=131n to=230n
let settle_rise_ns = (t_rise_out - t_rise_in) * 1e9
let settle_fall_ns = (t_fall_out - t_fall_in) * 1e9
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
.endc

.end
