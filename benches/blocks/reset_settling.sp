plate reset settling, residue and off-state leakage

* SUPPLIES
vsup vdd 0 {vdd}

* RESET CONTROLS
vrst rst_src 0 pwl(0 0 4u 0 4.001u {vdd} 4.1u {vdd} 4.101u 0)
rrst rst_src rst 1k
vrstb rstb_src 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 4.1u 0 4.101u {vdd})
rrstb rstb_src rstb 1k

* DEVICE UNDER TEST
xdut plate_dut rst rstb vdd 0 solcim_plate_reset
vsense plate plate_dut 0
cplate plate 0 2p   ; stand-in for the column plate
cw_rst rst 0 3f   ; control route, wire estimate
cw_rstb rstb 0 3f   ; control route, wire estimate

* The plate starts at the full-count level, and the first 4 us with the reset off give the leakage.
.ic v(plate)=0.75

.save v(plate) i(vsense)

.control
set num_threads=1
tran 0.1n 4.2u

* OFF-STATE LEAKAGE
meas tran leak_avg avg i(vsense) from=1u to=3.9u
let leak_pa = abs(leak_avg) * 1e12

* TAIL TIME CONSTANT
meas tran t_75mv when v(plate)=75m fall=1 from=4u
meas tran t_7mv5 when v(plate)=7.5m fall=1 from=4u
let tau_ns = (t_7mv5 - t_75mv) / ln(10) * 1e9

* RESIDUE AFTER ONE CYCLE
meas tran v_residue find v(plate) at=4.13u
let residue_mv = abs(v_residue) * 1e3

echo "tau_ns = $&tau_ns"
echo "residue_mv = $&residue_mv"
echo "leak_pa = $&leak_pa"
.endc

.end
