Solcim column: vref_dac search for the code step at count 60
.include $ROOT/benches/column_harness.spice
.include $ROOT/benches/stimulus/column_mismatch.spice

* DAC REFERENCE
* Only the DAC drivers see the scaled reference, so neither plate gains a device.
.param scale=1
vvref_dac vref_dac_source 0 {vref*scale}
rvref_dac vref_dac_source vref_dac 100

.save v(dac6) v(dac5) v(dac4) v(dac3) v(dac2)

.control
set num_threads=1

* BISECTION
* Each probe converts once and reads the decisions down to the trial at 60,
* which the bit-1 trial follows at 0.9 us. The code is 60 or more exactly
* when that trial was kept.
let low = 0.96
let high = 1.05
let probe = 0
while probe < 8
  if probe = 0
    let scale = low
  else
    if probe = 1
      let scale = high
    else
      let scale = (low + high) / 2
    end
  end
  alterparam scale = $&scale
  reset
  tran 10n 0.95u
  meas tran b6 find v(dac6) at=0.94u
  meas tran b5 find v(dac5) at=0.94u
  meas tran b4 find v(dac4) at=0.94u
  meas tran b3 find v(dac3) at=0.94u
  meas tran b2 find v(dac2) at=0.94u
  let level = 64 * (b6 > 0.9) + 32 * (b5 > 0.9) + 16 * (b4 > 0.9) + 8 * (b3 > 0.9) + 4 * (b2 > 0.9)
  let kept = level >= 60
  echo "probe $&scale $&level"
  if probe > 1
    if kept
      let low = scale
    else
      let high = scale
    end
  end
  let probe = probe + 1
end
.endc
.end
