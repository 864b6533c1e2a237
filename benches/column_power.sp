Solcim column: average power over two 10 us periods at 100 kS/s
.include $ROOT/benches/column_harness.spice
.include $ROOT/benches/stimulus/column_power.spice
vtie vref_dac vref 0

.save i(vvdd) i(vvref) i(vvlogic) i(vtie) v(vdd) v(vref_source) v(done)

.control
set num_threads=1
tran 50n 20.3u

* AVERAGES
meas tran supply avg i(vvdd) from=0.25u to=20.25u
meas tran reference avg i(vvref) from=0.25u to=20.25u
meas tran dac_reference avg i(vtie) from=0.25u to=20.25u
meas tran logic avg i(vvlogic) from=0.25u to=20.25u
meas tran supply_volts avg v(vdd) from=0.25u to=20.25u
meas tran reference_volts avg v(vref_source) from=0.25u to=20.25u

let vdd_uw = -supply * supply_volts * 1e6
let vref_uw = -reference * reference_volts * 1e6
let dac_uw = -dac_reference * reference_volts * 1e6
let logic_uw = -logic * supply_volts * 1e6
let power_uw = vdd_uw + vref_uw
echo "power_uw = $&power_uw"
echo "vdd_uw = $&vdd_uw"
echo "vref_uw = $&vref_uw"
echo "vref_dac_uw = $&dac_uw"
echo "interface_logic_uw = $&logic_uw"
.endc
.end
