comparator input offset from a staircase of 41 decisions, -40 mV to +40 mV
* SUPPLY
vsup vdd 0 {vdd}

* PLATES
* The 2 pF plain capacitors stand for the plates. The difference steps by 2 mV
* a cycle about 0.35 V, and the offset is the step where the decision turns.
vinp srcp 0 pwl(0 0.33 1.0n 0.33000 101.0n 0.33100 201.0n 0.33200 301.0n 0.33300 401.0n 0.33400 501.0n 0.33500 601.0n 0.33600 701.0n 0.33700 801.0n 0.33800 901.0n 0.33900 1001.0n 0.34000 1101.0n 0.34100 1201.0n 0.34200 1301.0n 0.34300 1401.0n 0.34400 1501.0n 0.34500 1601.0n 0.34600 1701.0n 0.34700 1801.0n 0.34800 1901.0n 0.34900 2001.0n 0.35000 2101.0n 0.35100 2201.0n 0.35200 2301.0n 0.35300 2401.0n 0.35400 2501.0n 0.35500 2601.0n 0.35600 2701.0n 0.35700 2801.0n 0.35800 2901.0n 0.35900 3001.0n 0.36000 3101.0n 0.36100 3201.0n 0.36200 3301.0n 0.36300 3401.0n 0.36400 3501.0n 0.36500 3601.0n 0.36600 3701.0n 0.36700 3801.0n 0.36800 3901.0n 0.36900 4001.0n 0.37000)
vinn srcn 0 pwl(0 0.37 1.0n 0.37000 101.0n 0.36900 201.0n 0.36800 301.0n 0.36700 401.0n 0.36600 501.0n 0.36500 601.0n 0.36400 701.0n 0.36300 801.0n 0.36200 901.0n 0.36100 1001.0n 0.36000 1101.0n 0.35900 1201.0n 0.35800 1301.0n 0.35700 1401.0n 0.35600 1501.0n 0.35500 1601.0n 0.35400 1701.0n 0.35300 1801.0n 0.35200 1901.0n 0.35100 2001.0n 0.35000 2101.0n 0.34900 2201.0n 0.34800 2301.0n 0.34700 2401.0n 0.34600 2501.0n 0.34500 2601.0n 0.34400 2701.0n 0.34300 2801.0n 0.34200 2901.0n 0.34100 3001.0n 0.34000 3101.0n 0.33900 3201.0n 0.33800 3301.0n 0.33700 3401.0n 0.33600 3501.0n 0.33500 3601.0n 0.33400 3701.0n 0.33300 3801.0n 0.33200 3901.0n 0.33100 4001.0n 0.33000)
rinp srcp inp 1k
rinn srcn inn 1k
cplate_p inp 0 2p
cplate_n inn 0 2p

* CLOCK
vclk clksrc 0 pwl(0 0 50n 0 50.5n {vdd} 100n {vdd} 100.5n 0 150n 0 150.5n {vdd} 200n {vdd} 200.5n 0 250n 0 250.5n {vdd} 300n {vdd} 300.5n 0 350n 0 350.5n {vdd} 400n {vdd} 400.5n 0 450n 0 450.5n {vdd} 500n {vdd} 500.5n 0 550n 0 550.5n {vdd} 600n {vdd} 600.5n 0 650n 0 650.5n {vdd} 700n {vdd} 700.5n 0 750n 0 750.5n {vdd} 800n {vdd} 800.5n 0 850n 0 850.5n {vdd} 900n {vdd} 900.5n 0 950n 0 950.5n {vdd} 1000n {vdd} 1000.5n 0 1050n 0 1050.5n {vdd} 1100n {vdd} 1100.5n 0 1150n 0 1150.5n {vdd} 1200n {vdd} 1200.5n 0 1250n 0 1250.5n {vdd} 1300n {vdd} 1300.5n 0 1350n 0 1350.5n {vdd} 1400n {vdd} 1400.5n 0 1450n 0 1450.5n {vdd} 1500n {vdd} 1500.5n 0 1550n 0 1550.5n {vdd} 1600n {vdd} 1600.5n 0 1650n 0 1650.5n {vdd} 1700n {vdd} 1700.5n 0 1750n 0 1750.5n {vdd} 1800n {vdd} 1800.5n 0 1850n 0 1850.5n {vdd} 1900n {vdd} 1900.5n 0 1950n 0 1950.5n {vdd} 2000n {vdd} 2000.5n 0 2050n 0 2050.5n {vdd} 2100n {vdd} 2100.5n 0 2150n 0 2150.5n {vdd} 2200n {vdd} 2200.5n 0 2250n 0 2250.5n {vdd} 2300n {vdd} 2300.5n 0 2350n 0 2350.5n {vdd} 2400n {vdd} 2400.5n 0 2450n 0 2450.5n {vdd} 2500n {vdd} 2500.5n 0 2550n 0 2550.5n {vdd} 2600n {vdd} 2600.5n 0 2650n 0 2650.5n {vdd} 2700n {vdd} 2700.5n 0 2750n 0 2750.5n {vdd} 2800n {vdd} 2800.5n 0 2850n 0 2850.5n {vdd} 2900n {vdd} 2900.5n 0 2950n 0 2950.5n {vdd} 3000n {vdd} 3000.5n 0 3050n 0 3050.5n {vdd} 3100n {vdd} 3100.5n 0 3150n 0 3150.5n {vdd} 3200n {vdd} 3200.5n 0 3250n 0 3250.5n {vdd} 3300n {vdd} 3300.5n 0 3350n 0 3350.5n {vdd} 3400n {vdd} 3400.5n 0 3450n 0 3450.5n {vdd} 3500n {vdd} 3500.5n 0 3550n 0 3550.5n {vdd} 3600n {vdd} 3600.5n 0 3650n 0 3650.5n {vdd} 3700n {vdd} 3700.5n 0 3750n 0 3750.5n {vdd} 3800n {vdd} 3800.5n 0 3850n 0 3850.5n {vdd} 3900n {vdd} 3900.5n 0 3950n 0 3950.5n {vdd} 4000n {vdd} 4000.5n 0 4050n 0 4050.5n {vdd} 4100n {vdd} 4100.5n 0)
rclk clksrc clk 1k

* DEVICE UNDER TEST
xdut inp inn clk outp outn vdd 0 solcim_comparator
.save v(outp)
.control
set num_threads=1
tran 1n 4100n
let k = 0
let turn = 0
while k < 41
  let sample_time = k*100n + 99n
  meas tran decision find v(outp) at=$&sample_time
  if decision lt 0.9
    let turn = k + 1
  end
  let k = k + 1
end
if turn > 40
  echo "no turn within the staircase"
  quit 1
end
let offset_mv = -40 + 2*turn
echo "offset_mv = $&offset_mv"
.endc
.end
