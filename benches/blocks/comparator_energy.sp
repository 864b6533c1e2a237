comparator energy from vdd over 100 decisions at 0.35 V

* SUPPLY
vsup vdd 0 {vdd}

* PLATES
* The 2 pF plain capacitors stand for the column and DAC plates. The difference of 1.4 mV
* changes sign every cycle so that the latch flips at each decision.
vinp srcp 0 pwl(0 0.3507 5n 0.3507 6n 0.3493 105n 0.3493 106n 0.3507 200n 0.3507) r=0
vinn srcn 0 pwl(0 0.3493 5n 0.3493 6n 0.3507 105n 0.3507 106n 0.3493 200n 0.3493) r=0
rinp srcp inp 1k
rinn srcn inn 1k
cplate_p inp 0 2p
cplate_n inn 0 2p

* CLOCK
vclk clksrc 0 pwl(0 0 50n 0 50.5n {vdd} 99.5n {vdd} 100n 0) r=0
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

.save i(vsup) v(vdd) v(outp) v(outn)

.control
set num_threads=1
tran 0.1n 10.2u

* CHARGE OVER 100 CYCLES
* The first cycle is left out because it starts from the operating point.
meas tran charge integ i(vsup) from=100n to=10.1u
let energy = -charge*v(vdd)[0]/100*1e12

* SIGN CHECK
let half = 0.5*v(vdd)[0]
let outdiff = v(outp) - v(outn)
let expected = 1
let wrong = 0
let k = 1
while k < 101
  let t_sample = k*100n + 95n
  meas tran sample find outdiff at=$&t_sample
  if sample*expected < half
    let wrong = wrong + 1
  end
  let expected = -expected
  let k = k + 1
end

echo "energy_pj_per_decision = $&energy"
echo "wrong_decisions = $&wrong"
.endc

.end
