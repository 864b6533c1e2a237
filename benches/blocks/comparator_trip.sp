comparator trip point by bisection, after a decision of each sign, at the common mode cm

.param cm=0.35

* SUPPLY
vsup vdd 0 {vdd}

* PLATES
* The 2 pF plain capacitors stand for the plates, driven through 1 kOhm. Each trial is one
* transient of two decisions: the first, at a difference of pre (10 mV either way), sets the
* output latch and the internal nodes as a SAR step would leave them; the second, at the
* trial difference, is the decision read. The trial difference comes in after the first
* decision and before the second clock edge.
vpre pre 0 10m
vtrial trial 0 0
vgate gate 0 pwl(0 0 101n 0 102n 1)
bsrc_p srcp 0 v = {cm} + 0.5*(v(pre)*(1 - v(gate)) + v(trial)*v(gate))
bsrc_n srcn 0 v = {cm} - 0.5*(v(pre)*(1 - v(gate)) + v(trial)*v(gate))
rinp srcp inp 1k
rinn srcn inn 1k
cplate_p inp 0 2p
cplate_n inn 0 2p

* CLOCK
* Rises at 50 ns and 150 ns, each decision read 40 ns later, as the SAR's cycle of 100 ns does.
vclk clksrc 0 pwl(0 0 50n 0 50.5n {vdd} 100n {vdd} 100.5n 0 150n 0 150.5n {vdd} 200n {vdd})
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

.save v(outp) v(outn)

.control
set num_threads=1

* BISECTION
* 16 halvings of +-40 mV leave 1.2 uV, far below the 0.58 mV of the nominal row. A trial that
* decides high moves the upper bound down. Each search starts from the operating point.
let trip = vector(2)
let pre_sign = vector(2)
let pre_sign[0] = 1
let pre_sign[1] = -1
let s = 0
while s < 2
  let pre_v = 10m*pre_sign[s]
  alter vpre dc = $&pre_v
  let low = -40m
  let high = 40m
  let n = 0
  while n < 16
    let mid = 0.5*(low + high)
    alter vtrial dc = $&mid
    tran 0.1n 192n
    let outdiff = v(outp) - v(outn)
    meas tran decision find outdiff at=190n
    if decision gt 0
      set went_high = 1
    else
      set went_high = 0
    end
    setplot const
    if $went_high = 1
      let high = mid
    else
      let low = mid
    end
    destroy all
    let n = n + 1
  end
  let trip[s] = 0.5*(low + high)
  let s = s + 1
end

* BOUNDS
* A search that ends at either end of the range found no turn.
if (abs(trip[0]) > 39.9m) or (abs(trip[1]) > 39.9m)
  echo "no turn within +-40 mV"
  quit 1
end

* OFFSET AND HYSTERESIS
* The offset is the mean of the two trip points, and the hysteresis their difference, in mV.
* One LSB at the plate is 5.60 mV, the model's step at tt with the balanced array.
let offset_mv = 0.5*(trip[0] + trip[1])*1e3
let hysteresis_mv = (trip[0] - trip[1])*1e3
let offset_lsb = offset_mv/5.60
let trip_after_high_mv = trip[0]*1e3
let trip_after_low_mv = trip[1]*1e3
echo "trip_after_high_mv = $&trip_after_high_mv"
echo "trip_after_low_mv = $&trip_after_low_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
echo "offset_lsb = $&offset_lsb"
.endc

.end
