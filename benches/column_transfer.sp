Solcim column: counts 0 to 120 in steps of 8 at 1 MS/s, then counts 7 and 105
.include $ROOT/benches/column_harness.spice
.include $ROOT/benches/stimulus/column_transfer.spice
vtie vref_dac vref 0

.save v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.save v(sum10) v(sum9) v(sum8) v(sum7) v(sum6) v(sum5) v(sum4) v(sum3) v(sum2) v(sum1) v(sum0) v(done)
.save v(xcolumn.col) v(xcolumn.dac)

.control
set num_threads=1
tran 50n 18.35u
wrdata column_transfer.txt v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(sum10) v(sum9) v(sum8) v(sum7) v(sum6) v(sum5) v(sum4) v(sum3) v(sum2) v(sum1) v(sum0) v(done) v(xcolumn.col) v(xcolumn.dac)
.endc
.end
