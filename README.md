# Solcim

Solcim is a charge-domain compute-in-memory column on SKY130 for the always-on
classifier of a wearable sensor hub. Eight rows hold 4-bit weights in 6T
bitcells. A conversion adds the weights of the rows whose binary activation is
set and returns the sum, 0 to 120, as a 7-bit code at one LSB per unit
capacitor, ratiometric to the 1.2 V reference. The sum is formed as charge on
a plate of cap_mim_m3_1 units and read by a 7-bit SAR converter that compares
it with a second plate of the same units. The target is under 1 uW at
100 kS/s from a 1.62 to 1.98 V supply over 0 to 70 C.

## Block diagram

```
 wl[7:0] bl[3:0] blb[3:0]                act[7:0] start clk rst_n
      |                                          |
 +----v-------+   q   +----------------+  act_row  +-------------------+
 | bitcells   |------>| plate drivers  |<----------| solcim_sar        |
 | 8 x 4, 6T  |       | NAND + inverter|   eval    | 10 cycles a       |
 +------------+       | from vref      |           | conversion        |
                      +-------+--------+           +--+-----+-----+----+
                              | bottom plates         |dac  |rst  |comp_clk
 vref ------------------> +---v----------------+      |     |     |
 vref_dac --(DAC drivers)>| capacitor array    |<-----+     |     |
                          | column | DAC plate |            |     |
                          +---+----------+-----+            |     |
                     reset -->|col    dac|<-- reset <--------+     |
                          +---v----------v-----+                  |
                          | PMOS StrongARM     |<-----------------+
                          | comparator         |--- dec ---> solcim_sar --> code[6:0] done
                          +--------------------+
```

## Results

Figures come from `signoff` runs on the schematic: every block is kit
transistors and kit capacitors with estimated wire loads, and the logic runs
in ngspice's d_cosim behind kit standard cells. The array is not drawn yet, so
no figure comes from an extracted layout.

The column figures below come from one `signoff run signoff/solcim.toml`
on 8 cores (12.5 minutes of wall time, 77 minutes of CPU). The block figures
come from `make blocks` and from `signoff sim signoff/solcim.toml
comparator_offset --corner tt --samples 30`.

| row or bench | limit | figure | corners |
|---|---|---|---|
| function_tt, function_corners (column_function) | 0 wrong codes | 0 of 12 codes (8 read-backs, 4 products) | tt, ss_cold, ff_hot, sf_cold, fs_hot |
| inl_tt, inl_corners (column_transfer) | 1.0 LSB at tt, 1.5 LSB | 0 LSB; resolved by the residue 0.009 to 0.012 LSB | every corner |
| code_sigma (column_mismatch, 30 samples) | 0.8 LSB | 0.540 LSB (stretch 0.5 missed) | tt |
| power (column_power, 100 kS/s) | 1.0 uW | 0.856 uW: vdd 0.634, vref 0.222 (DAC drivers 0.208); interface logic 0.175 apart | tt |
| standby (column_standby) | 100 nA | 22.4 nA (stretch 20 missed) | ff_hot |
| comparator_latch, 0.25 LSB split | 40 ns | worst 13.9 ns at 0.02 V, every decision right | sf_cold, ss_cold, fs_hot |
| comparator_offset, 0.35 V input | | 3.27 mV sigma over 30 samples | tt |
| comparator_energy | | 0.77 pJ a decision | tt |
| comparator_noise (.noise estimate) | | 219 uV rms at the input | tt |
| driver_settling, 8 units to 0.1 LSB | 20 ns | worst 4.0 ns | sf_cold, ss_cold, fs_hot |
| reset_settling | | 6.0 ns time constant, 0.15 mV residue | ss_cold |

The first whole-column deck took 26 s of CPU a simulated microsecond with a
1 ns step. The column decks now run with `tran 50n` and reltol 1e-3, and
column_function at tt (12.85 us) took 147 s within the whole run, about
11 s/us. No run took more than 180 s. Code sigma, power and standby are the
rows with thin margins. The rows and parts still open stand in
signoff/pending with their reasons.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). It runs the benches of signoff/solcim.toml at every corner
of the specification, holds each figure to the locked limits, and plants the
listed faults. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending with
its reason. Other tools used are ngspice 45, Icarus Verilog and Python 3 with
numpy and pytest.

## Use

On a fresh machine two commands do all set-up:

| command | what it does |
|---|---|
| `make` | builds the logic for d_cosim and runs the whole column at the typical corner on the default weight pattern, printing each code |
| `make test` | the tests of the measurement and budget code, then `signoff run` on each configuration in signoff/ |

Other targets are `make budget` (the error budget with its own mismatch runs),
`make blocks` (block benches at their corners, outside CI) and `make netlists`
(types out the generated netlists under build/netlists, which sign-off
compares with the committed ones).

## Ports

| pin | direction | function |
|---|---|---|
| wl[7:0] | in | word lines, one row a write |
| bl[3:0], blb[3:0] | in | bitline pairs, driven complementary before the word line rises |
| act[7:0] | in | activations, registered at the clock edge that accepts start |
| start | in | accepted at a rising clock edge while idle or in cycle 9 of a conversion |
| clk | in | 10 MHz |
| rst_n | in | asynchronous reset, active low |
| code[6:0] | out | sum of weight times activation, registered in cycle 9 and held |
| done | out | high for cycle 9 of each conversion |
| vdd | supply | 1.62 to 1.98 V |
| vref | supply | 1.2 V reference, for the column drivers |
| vref_dac | supply | reference of the DAC drivers, tied to vref in the product |

## Conversion

| cycle | action |
|---|---|
| 0 | rising edge accepts start and registers act; activations, eval and DAC bits are already low; reset rises at the falling edge |
| 1 | reset falls at the falling edge |
| 2 | activations, eval and the 64 trial rise at the rising edge; the comparator fires at the falling edge |
| 3 to 8 | each rising edge takes the last decision and sets the next trial; the comparator fires at each falling edge |
| 9 | the last decision gives code and done; the rising edge that ends the cycle drops activations, eval and the DAC bits |

While idle the reset holds both plates at ground and the comparator is held in
reset. The logic has a single clock domain; the reset and the comparator clock
change at falling edges, half a cycle from every bottom-plate edge.

## Repository

| folder | contents |
|---|---|
| cells/ | one block a file in hand-written SPICE, and the scripts that type out the array and the column hierarchy |
| rtl/ | solcim_sar in SystemVerilog |
| benches/ | column decks, their stimulus generator and measurement, and block decks in benches/blocks |
| budget/ | the error budget and its mismatch decks, with the committed results |
| signoff/ | the configuration, the copied lock and the pending list |
| tests/ | tests of the measurement and budget code, with their inputs in tests/cases |
| doc/ | design review table and design failure notes |
