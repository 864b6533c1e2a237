Solcim column: average power at 100 kS/s over a count-60 period and a full-scale period
.include $ROOT/benches/column_harness.spice
.include $ROOT/benches/stimulus/column_power.spice
vtie vref_dac vref 0

.save i(vvdd) i(vvref) i(vvlogic) i(vtie) v(vdd) v(vref_source) v(done)

.control
set num_threads=1
tran 50n 20.3u

* WORKLOAD
* Every weight is 15. The first 10 us period converts count 60 (act 0x55, alternate
* rows), the second the full scale, count 120 (act 0xff). measure.py keeps the larger.
* Each period has its own measure names, because a failed meas keeps an old value.
* The last time point is printed as well, because a period cut short still gives
* an average, and measure.py refuses a run that ended early.
let reached_us = time[length(time) - 1] * 1e6
echo "reached_time_us = $&reached_us"

* COUNT 60
meas tran supply_count60 avg i(vvdd) from=0.25u to=10.25u
meas tran reference_count60 avg i(vvref) from=0.25u to=10.25u
meas tran dac_reference_count60 avg i(vtie) from=0.25u to=10.25u
meas tran logic_count60 avg i(vvlogic) from=0.25u to=10.25u
meas tran supply_volts_count60 avg v(vdd) from=0.25u to=10.25u
meas tran reference_volts_count60 avg v(vref_source) from=0.25u to=10.25u
let vdd_count60_uw = -supply_count60 * supply_volts_count60 * 1e6
let vref_count60_uw = -reference_count60 * reference_volts_count60 * 1e6
let vref_dac_count60_uw = -dac_reference_count60 * reference_volts_count60 * 1e6
let interface_logic_count60_uw = -logic_count60 * supply_volts_count60 * 1e6
let power_count60_uw = vdd_count60_uw + vref_count60_uw
echo "power_count60_uw = $&power_count60_uw"
echo "vdd_count60_uw = $&vdd_count60_uw"
echo "vref_count60_uw = $&vref_count60_uw"
echo "vref_dac_count60_uw = $&vref_dac_count60_uw"
echo "interface_logic_count60_uw = $&interface_logic_count60_uw"

* COUNT 120
meas tran supply_count120 avg i(vvdd) from=10.25u to=20.25u
meas tran reference_count120 avg i(vvref) from=10.25u to=20.25u
meas tran dac_reference_count120 avg i(vtie) from=10.25u to=20.25u
meas tran logic_count120 avg i(vvlogic) from=10.25u to=20.25u
meas tran supply_volts_count120 avg v(vdd) from=10.25u to=20.25u
meas tran reference_volts_count120 avg v(vref_source) from=10.25u to=20.25u
let vdd_count120_uw = -supply_count120 * supply_volts_count120 * 1e6
let vref_count120_uw = -reference_count120 * reference_volts_count120 * 1e6
let vref_dac_count120_uw = -dac_reference_count120 * reference_volts_count120 * 1e6
let interface_logic_count120_uw = -logic_count120 * supply_volts_count120 * 1e6
let power_count120_uw = vdd_count120_uw + vref_count120_uw
echo "power_count120_uw = $&power_count120_uw"
echo "vdd_count120_uw = $&vdd_count120_uw"
echo "vref_count120_uw = $&vref_count120_uw"
echo "vref_dac_count120_uw = $&vref_dac_count120_uw"
echo "interface_logic_count120_uw = $&interface_logic_count120_uw"
.endc
.end
