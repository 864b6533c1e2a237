Solcim column: the user's weights written, then the user's activations converted
.include $ROOT/benches/column_harness.spice
.include $ROOT/build/column_stimulus/column_user.spice
vtie vref_dac vref 0

.save v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.save v(sum10) v(sum9) v(sum8) v(sum7) v(sum6) v(sum5) v(sum4) v(sum3) v(sum2) v(sum1) v(sum0) v(done)
.save v(xcolumn.col) v(xcolumn.dac)

.control
set num_threads=1
tran 50n $&stop_time
wrdata column_user.txt v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(sum10) v(sum9) v(sum8) v(sum7) v(sum6) v(sum5) v(sum4) v(sum3) v(sum2) v(sum1) v(sum0) v(done) v(xcolumn.col) v(xcolumn.dac)
.endc
.end
