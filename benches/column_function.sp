Solcim column: write a pattern, read each row back, products, then top counts on full weights
.include $ROOT/benches/column_harness.spice
.include $ROOT/benches/stimulus/column_function.spice
vtie vref_dac vref 0

.save v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.save v(sum10) v(sum9) v(sum8) v(sum7) v(sum6) v(sum5) v(sum4) v(sum3) v(sum2) v(sum1) v(sum0) v(done)
.save v(xcolumn.col) v(xcolumn.dac)

.control
set num_threads=1
tran 50n 15.35u
wrdata column_function.txt v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(sum10) v(sum9) v(sum8) v(sum7) v(sum6) v(sum5) v(sum4) v(sum3) v(sum2) v(sum1) v(sum0) v(done) v(xcolumn.col) v(xcolumn.dac)
.endc
.end
