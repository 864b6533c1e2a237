comparator input offset from a staircase of 41 decisions, -40 mV to +40 mV about the common mode cm

.param cm=0.35

* SUPPLY
vsup vdd 0 {vdd}

* PLATES
* The 2 pF plain capacitors stand for the plates, driven through 1 kOhm. The difference steps
* by 2 mV a cycle as each reset phase begins, and the offset is the step where the decision turns.
bstair_p srcp 0 v = {cm} + 1e-3*(floor(time/100n) - 20)
bstair_n srcn 0 v = {cm} - 1e-3*(floor(time/100n) - 20)
rinp srcp inp 1k
rinn srcn inn 1k
cplate_p inp 0 2p
cplate_n inn 0 2p

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clksrc clk 1k

* DEVICE UNDER TEST
xdut inp inn clk outp outn vdd 0 solcim_comparator

* LOGIC INPUT LOADS
xlp_p loadp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp_n loadp outp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xln_p loadn outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln_n loadn outn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
cwire_p outp 0 2f
cwire_n outn 0 2f

.save v(outp) v(outn)

.control
set num_threads=1
tran 1n 4100n

* TURNING STEP
* Decision k sees a difference of 2k - 40 mV. The offset is taken midway between the last step
* decided low and the first decided high.
let outdiff = v(outp) - v(outn)
let lows = 0
let highs = 0
let k = 0
while k < 41
  let sample_time = k*100n + 99n
  meas tran decision find outdiff at=$&sample_time
  if decision lt 0
    let lows = lows + 1
  else
    let highs = highs + 1
  end
  let k = k + 1
end
if (lows = 0) or (highs = 0)
  echo "no turn within the staircase"
  quit 1
end
let offset_mv = 2*lows - 41

* OFFSET AT THE PLATE IN LSB
* One LSB at the plate is 1.2 V / 192.5 less the plates' attenuation by the comparator gates,
* resets, routes and the drawn array's ground sheet, 5.60 mV (the model's step at tt).
let offset_lsb = offset_mv/5.60
echo "offset_mv = $&offset_mv"
echo "offset_lsb = $&offset_lsb"
.endc

.end
