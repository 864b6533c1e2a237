comparator latch time and sign at 0.75 V and 0.02 V common mode

* SUPPLY
vsup vdd 0 {vdd}

* PLATES
* The 2 pF plain capacitors stand for the column and DAC plates, driven through 1 kOhm.
* Cycle 0 sets the output latch low, then cycles 1 to 4 step +0.25 LSB, -0.25 LSB at 0.75 V
* and again at 0.02 V, so every measured decision flips the output.
vinp srcp 0 pwl(0 0.745 105n 0.745 106n 0.7507 205n 0.7507 206n 0.7493 305n 0.7493 306n 0.0207 405n 0.0207 406n 0.0193)
vinn srcn 0 pwl(0 0.755 105n 0.755 106n 0.7493 205n 0.7493 206n 0.7507 305n 0.7507 306n 0.0193 405n 0.0193 406n 0.0207)
rinp srcp inp 1k
rinn srcn inn 1k
cplate_p inp 0 2p
cplate_n inn 0 2p

* CLOCK
vclk clksrc 0 pwl(0 0 50n 0 50.5n {vdd} 100n {vdd} 100.5n 0 150n 0 150.5n {vdd} 200n {vdd} 200.5n 0
+ 250n 0 250.5n {vdd} 300n {vdd} 300.5n 0 350n 0 350.5n {vdd} 400n {vdd} 400.5n 0
+ 450n 0 450.5n {vdd} 500n {vdd} 500.5n 0)
rclk clksrc clk 1k

* DEVICE UNDER TEST
xdut inp inn clk outp outn vdd 0 solcim_comparator

* LOGIC INPUT LOADS
* Each output sees one inverter of inv_1 size and 2 fF of wire.
xlp_p loadp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp_n loadp outp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xln_p loadn outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln_n loadn outn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
cwire_p outp 0 2f
cwire_n outn 0 2f

.save v(clk) v(outp) v(outn) v(vdd) v(xdut.tail) v(xdut.dp)

.control
set num_threads=1
tran 0.05n 560n

* LATCH TIME
let half = 0.5*v(vdd)[0]
meas tran t075p trig v(clk) val=$&half rise=2 targ v(outp) val=$&half rise=1 td=150n
meas tran t075n trig v(clk) val=$&half rise=3 targ v(outn) val=$&half rise=1 td=250n
meas tran t002p trig v(clk) val=$&half rise=4 targ v(outp) val=$&half rise=1 td=350n
meas tran t002n trig v(clk) val=$&half rise=5 targ v(outn) val=$&half rise=1 td=450n
let latch_075p = t075p*1e9
let latch_075n = t075n*1e9
let latch_002p = t002p*1e9
let latch_002n = t002n*1e9

* TAIL DROP AT 0.75 V
meas tran tail_at_dp find v(xdut.tail) when v(xdut.dp)=0.4 rise=1 td=150n
let tail_drop = (v(vdd)[0] - tail_at_dp)*1e3

* SIGN CHECK
* Each decision is read 40 ns after the clock rises, 5 ns into the reset and 1 ns before the next
* rising edge, because the output must hold until the next decision.
let outdiff = v(outp) - v(outn)
let expected = -1
let wrong = 0
let k = 0
while k < 5
  let t_late = k*100n + 90n
  let t_reset = k*100n + 105n
  let t_next = k*100n + 149n
  meas tran s1 find outdiff at=$&t_late
  meas tran s2 find outdiff at=$&t_reset
  meas tran s3 find outdiff at=$&t_next
  if (s1*expected < half) or (s2*expected < half) or (s3*expected < half)
    let wrong = wrong + 1
  end
  let expected = -expected
  let k = k + 1
end

* The slower of the two decisions at 0.75 V, which the drawn comparator's row holds.
let latch_075 = latch_075p
if latch_075n > latch_075p
  let latch_075 = latch_075n
end
echo "latch_ns_cm075 = $&latch_075"
echo "latch_ns_cm075_pos = $&latch_075p"
echo "latch_ns_cm075_neg = $&latch_075n"
echo "latch_ns_cm002_pos = $&latch_002p"
echo "latch_ns_cm002_neg = $&latch_002n"
echo "tail_drop_mv_cm075 = $&tail_drop"
echo "wrong_decisions = $&wrong"
.endc

.end
