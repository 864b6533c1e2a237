# Solcim

Solcim is a charge-domain compute-in-memory column on SKY130 for the always-on
classifier of a wearable sensor hub. Eight rows hold 4-bit weights in 6T
bitcells. A conversion adds the weights of the rows whose binary activation is
set and returns the sum, 0 to 120, as a 7-bit code at one LSB per unit
capacitor, ratiometric to the 1.2 V reference. The sum is formed as charge on
a plate of cap_mim_m3_1 units and read by a 7-bit SAR converter that compares
it with a second plate of the same units. The target is under 1 uW at
100 kS/s from a 1.62 to 1.98 V supply over 0 to 70 C.

At 100 kS/s the column draws 0.960 uW against that 1 uW limit. The whole IP
as a user integrates it draws 2.69 uW at 100 kS/s:

| part | power at 100 kS/s, count 60 | row and run |
|---|---|---|
| column | 0.960 uW (limit 1.0) | power, column_power at tt |
| interface cells | 0.309 uW | column_power at tt, reported apart |
| conversion logic | 1.418 uW: clock 0.410, sequential 0.510, combinational 0.499 (the project's limit 1.5) | logic_power_budget, sar_flow at the tt Liberty |
| whole IP | 2.69 uW | the sum of the three |

The specification reports the logic apart, so its power row holds the column
alone. The interface cells are the kit cells that carry the clock and the
comparator's decision into the logic and its 19 outputs to the column's
gates, on the logic's supply. Their 11 % share is set by the clock: the
clock buffer passes the free-running 10 MHz clock at every cycle, idle or
not (0.097 uW), and the comparator clock's buffer drives the drawn
comparator's two clock-inverter halves and 23.8 fF of clk wiring seven
times a conversion (0.139 uW); the other 19 buffers take 0.072 uW (a copy
of the column_power deck at tt with those two buffers on supplies of their
own). The comparator takes about 0.517 uW of the
column's power (0.739 pJ a decision, seven decisions a conversion), against
0.511 uW on its schematic before it was drawn.

Multi-bit activations are applied one bit plane a conversion, plane 3
first, and summed in the logic: a four-bit vector takes four conversions at
1 MS/s and sum[10:0] returns the sum of weight times activation, 0 to 1800
(section Bit-serial activations).

## Block diagram

```
 wl[7:0] bl[3:0] blb[3:0]     act[7:0] accumulate start clk rst_n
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
                          | comparator         |--- dec ---> solcim_sar --> code[6:0] sum[10:0] done
                          +--------------------+
```

## Results

Every column figure comes from a run in which every block is kit transistors
and kit capacitors. The capacitor array, the comparator and the two plate
resets are drawn and extracted (capacitance only) at each corner; the
bitcells and plate drivers are schematics with estimated wire loads. The
logic runs in ngspice's d_cosim behind kit standard cells, except in
column_standby, which runs the synthesised logic as kit cells at transistor
level. The figures below come from the sign-off run of .ci/run on a clean
clone with /usr/bin/python3 first on PATH and an empty HOME (all three
configurations SIGNOFF PASS, 22.7 minutes of wall time on 8 cores), except
driver_settling, which comes from `make blocks` on the schematic, and the
comparator's offset at 0.75 V, from
`signoff sim signoff/solcim_blocks.toml comparator_trip --corner tt --at cm=0.75 --samples 30`.
doc/datasheet.md gives every figure with its source, the model's records and
the plots.

| row or bench | limit | figure | corners |
|---|---|---|---|
| function_tt, function_corners (column_function) | 0 wrong codes | 0 of 14 codes (8 read-backs, 4 products, then counts 120 and 105 after a rewrite) | tt, ss_cold, ff_hot, sf_cold, fs_hot |
| binary_sums (column_function), the project's own row | 0 sums other than the code | 0 of 14, accumulate low | every corner |
| bitserial_corners (column_bitserial_corners), the project's own row | 0 wrong sums | 0 of 8: a mixed vector (sum 422) and full scale (1800), four planes each | every corner |
| bitserial_tt (column_bitserial), the project's own row | 0 wrong sums | 0 of 8: a second mixed vector (596) and one on plane 3 alone (256) | tt |
| inl_tt, inl_corners (column_transfer) | 1.0 LSB at tt, 1.5 LSB | 0 LSB; resolved by the residue 0.024 LSB at tt, 0.021 to 0.030 LSB over the corners | every corner |
| transfer_codes (column_transfer), the project's own row | 0 wrong codes | 0 of 18 (the sweep, then counts 7 and 105) | every corner |
| code_sigma (column_mismatch, 30 samples) | 0.64 LSB2, 0.8 LSB rms (stretch 0.25 LSB2, 0.5 LSB rms) | 0.488 LSB2, 0.698 LSB rms: mean +0.018 LSB, sigma 0.710 LSB; 17 of the 30 samples return 60; stretch missed | tt |
| nominal_count60 (column_mismatch without mismatch), the project's own row | -0.1 to 0.1 LSB | -0.0875 LSB | tt |
| power (column_power, 100 kS/s) | 1.0 uW | 0.960 uW at count 60: vdd 0.573, vref 0.386 (DAC drivers 0.254); 0.926 uW at count 120; interface cells 0.309 apart | tt |
| logic_power (sar_flow), reported apart; logic_power_budget, the project's own row | none; 1.5 uW | 1.418 uW at 100 kS/s in binary use: clock 0.410, sequential 0.510, combinational 0.499; 5.58 uW with one four-bit vector every 10 us; routed logic, gate-level workload | tt Liberty |
| standby (column_standby) | 100 nA (stretch 20) | 13.95 nA: vdd 1.77, vref 0.11, logic supply 12.07 (synthesised logic and interface cells), stretch met | ff_hot |
| model_agreement (model_agreement) | 0.3 LSB | 0.0105 LSB: resolved INL 0.0213 LSB from the model, 0.0317 LSB from the transistors | tt |
| model_level_agreement (model_agreement), the project's own row | 0.1 LSB | 0.0127 LSB, the resolved levels before the fit | tt |
| model_offset (model), the project's own row | -0.5 to 0.5 LSB | +0.027 LSB, the model's mean code error at count 60 over drawn patterns | tt |
| logic_bench, logic_reset, logic_reset_spacing (sar_logic) | 0 failures, 0 unknowns, 40 ns | 0, 0, 50 ns | Icarus |
| logic_done_flop (sar_logic), the project's own row | 0 cells | 0: done is a flop's output in the synthesised netlist | Yosys |
| flow_routing, flow_setup, flow_hold (sar_flow) | 0, 0 ns, 0 ns | 0 violations, 9.42 ns setup and 0.152 ns hold slack, no delay cells | slow and fast Liberty, 5% derate |
| array_inl_tt, array_inl_corners (array_transfer, solcim_array) | 1.0 LSB at tt, 1.5 LSB | 0.034 LSB at tt, 0.026 at ss_cold, 0.040 at ff_hot, extracted | tt, ss_cold, ff_hot |
| array_level (array_transfer), the project's own row | 0.1 LSB (aim 0.05) | 0.040 LSB at tt, 0.052 at ss_cold, 0.046 at ff_hot, extracted; aim missed at ss_cold | tt, ss_cold, ff_hot |
| array_weight (array_transfer), the project's own row | 0.05 units | 0.022 units at tt, 0.020 at ss_cold, 0.024 at ff_hot (bdac6), extracted | tt, ss_cold, ff_hot |
| array_cross_coupling (array_transfer), the project's own row | 0.15 LSB | 0.009 LSB at tt, 0.007 at ss_cold, 0.027 at ff_hot (bdac6), extracted | tt, ss_cold, ff_hot |
| comparator_latch_time, comparator_energy, comparator_offset_sigma (solcim_blocks) | 40 ns, 0.755 pJ, 0.8 LSB | 34.0 ns at sf_cold, 0.739 pJ at tt, 0.708 LSB at 0.02 V, extracted comparator (next section) | sf_cold, tt |
| comparator noise (.noise estimate of the model) | | 186 uV rms at the input, extracted comparator | tt |
| driver_settling, 8 units to 0.1 LSB | 20 ns | worst 4.0 ns, schematic | sf_cold, ss_cold, fs_hot |
| reset_settling (solcim_blocks) | 10 ns | 6.05 ns time constant, extracted reset | ss_cold |

The planted faults are caught in the same run: swapped_dac_drivers by
model_level_agreement (the transistors' levels up to 4 LSB from the model's,
8 wrong codes in the sweep; it fails function_tt too, but the agreement
bench is the shorter rerun), dp_stub (a dp track 20 um longer on one half of
the drawn comparator) by model_offset, kept_trial_bit and sum_not_doubled
(a plane added to the sum without doubling it) by logic_bench, in
solcim_blocks long_dp_route by comparator_offset_nominal, and, in
solcim_array, shifted_unit_pair by the centroid check,
swapped_dac_routes by LVS, column_route_under_dac by array_cross_coupling
(0.27 to 0.39 LSB) and trim_on_column_trunk by array_level (0.16 to
0.27 LSB, while the INL rows stay met).

The comparator's offset depends on the input common mode, which follows the
count. Over 30 samples at tt (comparator_trip, the drawn comparator alone
and extracted, one LSB taken as 5.60 mV at the plate):

| input common mode | offset sigma | mean |
|---|---|---|
| 0.02 V | 3.97 mV, 0.708 LSB | +0.22 mV |
| 0.35 V | 3.39 mV, 0.605 LSB | -0.01 mV |
| 0.75 V | 3.20 mV, 0.572 LSB | -0.10 mV |

Before it was drawn, the comparator's schematic (W 8 L 1 latch pmos, one
tail, 2 fF wire estimates) read 3.38, 2.58 and 2.73 mV at the same common
modes (comparator_offset, staircase). The code error at count 60 grew with
it: root mean square 0.698 LSB against 0.512 before.

### Drawn array

The drawn array (layout/solcim_cap_array.png) is 16 778 um2 as signoff
reports it, 22 x 22 units of cap_mim_m3_1 at a 5.5 um pitch with the dummy
ring. Every unit has the same surroundings. One grounded met2 sheet fills the
array under every strap between the units and over every bottom-plate
track, with a hole round each capm, so Magic's fringe from a strap edge ends
on the sheet or on the unit's own bottom plate. The tracks run in li under
the sheet and the stubs in met1, the trunks sit next to the ring so that
every row end carries the same strap end, and a 10 um met4 trim on the DAC
trunk balances the plates' wiring, which otherwise holds about 4 fF more on
the column plate. Each plate holds 192.5 units and about 2277 fF in all
(extracted at tt), and the plates couple by 3.2 fF.

Each group's weight in units of its own plate lies within 0.024 units of its
unit count, and the resolved level within 0.052 LSB of its count with no
fit (array_transfer, extracted). The drawn array of the earlier landing
weighed its groups 6.3 to 9.6 % above their units, which put the nominal
column at -0.31 LSB at count 60. The balance costs 0.011 uW of vref power
(0.377 to 0.386 uW), and the sheet's load on the top plates shrinks the LSB
at the plate from 5.78 to 5.60 mV (3 %), and the code sigma reads 0.495 LSB
against 0.472 LSB before.

With the comparator's schematic, the root mean square at count 60 missed the
0.5 LSB stretch by 0.012 LSB (0.512 LSB, mean -0.16, sigma 0.495). With the
drawn comparator it reads 0.698 LSB (mean +0.018, sigma 0.710), because the
drawn cell's offset sigma at 0.35 V is 3.39 mV against 2.58 on the old
schematic (next section).

### Drawn comparator and plate reset

The comparator (layout/solcim_comparator.png) is 2 069 um2 and the plate
reset 21.8 um2, as signoff reports them (solcim_blocks). Both are drawn by
short scripts from the kit's devices, which Magic's generators draw headless
(layout/kit_devices.py), and both pass DRC in KLayout and Magic and LVS.

The comparator is one half and the same half turned by 180 degrees about the
cell's centre, with the sides' nets exchanged, so that every wire of dp, lp,
inp and outp has a twin of dn, ln, inn and outn of the same length, layer and
neighbours. Each half is one row: the clock inverters and tail of that half,
pair units 0 to 2, the latch, resets, clkb inverter and one output NOR gate,
and pair units 3 to 5. The pair's units are two-finger devices with the
drain between the fingers, four a side (20 um2 a side), and the rows read
dummy, A, B, B, A, dummy above the turned dummy, B, A, A, B, dummy: ABBA over
BAAB, each side's centroid at the centre. The turn maps a two-finger unit onto
itself, so every unit keeps one orientation.
Sources and drains run down to met2 tracks in the channel between the rows,
gates up to met2 tracks above each row, met3 verticals join a net's tracks,
and the taps and rails lie at the outer edges. Without mismatch its offset
is 0 within the 1.2 uV of the trip search at 0.02 V (comparator_trip,
extracted). A test checks that every drawn layer of the cell is its own
image under the turn.

Extracted at tt (signoff extract, capacitance only), the wiring holds 15.45
fF on each of dp and dn, 8.96 fF on each of lp and ln, 20.92 fF on each
input, 15.25 fF on tail, 9.99 fF on clkb, 8.86 fF on each output and 23.8 fF
on clk. Each input keeps two gate tracks from the other side's output, and
couples to it by 0.10 fF against 0.06 fF to its own side's; beside it, a
held output put 0.25 LSB on the column's resolved levels (doc/failures.md). The plate reset's wiring holds 0.73 fF on its plate and 0.36 fF on
each control; the column has one for each plate, so both plates see the same
reset.

The drawn cells' own rows (solcim_blocks, each cell alone, extracted):

| row | limit | figure | corners |
|---|---|---|---|
| comparator_offset_sigma (comparator_trip at 0.02 V, 30 samples) | 0.8 LSB | 0.708 LSB (3.97 mV) | tt |
| comparator_offset_nominal (comparator_trip at 0.02 V, no mismatch) | 0.1 LSB | 0 LSB | tt |
| comparator_offset_aim (comparator_trip at 0.35 V, 30 samples), stretch | 2.0 mV | 3.39 mV (0.605 LSB), missed | tt |
| comparator_latch_time (comparator_latch at 0.75 V, 0.25 LSB apart) | 40 ns | 34.0 ns | sf_cold |
| comparator_decisions (comparator_latch) | 0 | 0 wrong or unheld decisions | every corner |
| comparator_energy (comparator_energy at 0.35 V) | 0.755 pJ | 0.739 pJ a decision | tt |
| reset_settling (reset_settling on 2 pF) | 10 ns | 6.05 ns time constant | ss_cold |

The fault long_dp_route, a dp track 6 um longer on one half only, moves the
nominal offset to -2.04 mV (-0.36 LSB, a run of comparator_trip on the
patched layout) and fails comparator_offset_nominal.

Drawn, the comparator first took 0.974 pJ a decision, and its sizes changed
to meet the energy row: the latch pmos from W 8 L 1 to W 4 L 0.5, the tail
as two L 2.5 halves, the clkb inverters beside the resets, and one clkb for
both halves, whose split had given each side's resets their own release time
and an offset sigma of 1.07 LSB at 0.02 V (doc/failures.md). The offset aim
of 2.0 mV at 0.35 V is missed by 1.39 mV. Sizing runs on the schematic show
that the aim and the energy row cannot both be met with these devices: a
pair of 40 um2 a side reached 1.81 mV but took 0.810 pJ and 42 ns at
sf_cold, and every um2 of pair a side cost 5 to 7 fJ a decision (ten
candidates, 30 samples each).

### Conversion logic

The logic (rtl/solcim_sar.sv) is 40 flip-flops, 8 latches and 16 clock
gates of the kit (Yosys synthesis), and every flop takes only the clock
edges at which it may change. A root gate passes clk from the edge that
accepts start to the end of the tail cycle after a conversion; below it one
gate for each of the four state bits, one for each of the seven DAC bits
(which also clocks done), one for the reset flop, one for the inputs (act
and accumulate, at the edge that accepts start), one for the code and sum
(at the edge that ends cycle 8) and one for the eight row latches (cycle 0).
Each gate is the kit's or2b, an OR of its clock and the inverted enable, so
its output idles high and every enable changes while the clock is high. The
state is Gray-coded, so each edge of a conversion flips one state bit. done
is a flop of its own, set at the edge that ends cycle 8 and cleared at the
edge that ends cycle 9, so every conversion gives one pulse one cycle wide,
and logic_done_flop holds that no cell but a buffer lies between a flop and
done in the synthesised netlist. The row activations are latches loaded in
the low half of cycle 0 and gated by eval, which is a state bit, so no
bottom plate can glitch while the plates float.

Routed by the stock OpenROAD flow (`make flow`, sar_flow in the sign-off
run), the logic draws 1.418 uW at 100 kS/s on its gate-level workload at the
tt Liberty: clock 0.410, sequential 0.510 and combinational 0.499 uW, against
3.51 uW before (34 flops on one gated clock and 37 delay buffers). Those 37
were not hold fixes but the buffers that global placement puts on every
port, the kit's clkdlybuf4s15_1, which took 0.26 uW; the flow's
configuration now leaves the ports unbuffered, since each meets one of the
column's interface cells a few microns away. The routed netlist holds no
delay cell and meets hold by 0.152 ns at the fast Liberty, with the hold
margin unchanged at 0.1 ns. The review put
the floor of a clocked SAR near 1.1 uW with one gated register group; the
per-group gates bring the clock part to 0.41 uW. Going well below 1 uW
needs another clocking, such as a self-timed SAR step.

### Bit-serial activations

A four-bit vector takes four back-to-back conversions at 1 MS/s, 40 cycles
of the 10 MHz clock: the host presents plane 3 of the activations with
accumulate low, then planes 2, 1 and 0 with accumulate high, each with
start. After each plane sum holds twice the previous sum plus the plane's
code, registered with code at the edge that ends cycle 8, and after plane 0
it holds the sum of weight times activation, 0 to 1800. sum saturates at
2047 and never wraps. In binary use accumulate stays low and sum equals
code.

| figure | value | run |
|---|---|---|
| wrong sums, a mixed vector (422) and full scale (1800), four planes each | 0 of 8 at every corner | column_bitserial_corners, transistors, extracted array, comparator and resets |
| wrong sums, a second mixed vector (596) and plane 3 alone (256) | 0 of 8 | column_bitserial at tt, the same |
| column energy a four-bit vector, vdd and vref | 34.9 to 37.4 pJ over the four vectors at tt; the mean of two vectors from 27.4 pJ at sf_cold to 47.1 pJ at ff_hot | column_bitserial and column_bitserial_corners |
| interface cells' energy a four-bit vector | 8.1 to 9.4 pJ at tt | column_bitserial and column_bitserial_corners at tt |
| logic energy a four-bit vector | 55.8 pJ (5.58 uW with one vector every 10 us) | sar_flow, routed logic at the tt Liberty, gate-level workload |

The logic bench checks the sum after every plane of 120 four-bit vectors
drawn from a fixed seed, with accumulate changing between planes, start in
cycle 9, rst_n in the middle of a sequence and a sequence that saturates.

### Run time

column_mismatch takes about 3 minutes of CPU a sample with the extracted
array and comparator, and its 31 runs (30 samples and the nominal column) are
most of the sign-off run; column_function, column_transfer and the
bit-serial decks at five corners take most of the rest. The three
configurations run side by side, the drawn cells' and the array's at a lower
priority on every core. The whole of .ci/run on a clean clone with an empty
HOME and /usr/bin/python3 first on PATH took 22.7 minutes on 8 cores with
nothing else running (the column's configuration 20.3 minutes of benches and
1.7 of faults), against the aim of 30. The run before the Makefile lowered
the drawn cells' priority, with their configuration on two cores, took 39.3
minutes.
signoff/pending lists what is still open, and is empty.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). It runs the benches of signoff/solcim.toml at every corner
of the specification, holds each figure to the locked limits, and plants the
listed faults. That configuration also runs the model of errors and noise
with its agreement against the transistors, the logic's testbench and reset
test in Icarus, and the stock OpenROAD flow on the logic.
signoff/solcim_array.toml signs off the drawn array alone: DRC in KLayout
and Magic, LVS, extraction, its INL, level error, group weights and
cross-coupling at three corners, and its faults. signoff/solcim_blocks.toml
does the same for the drawn comparator and plate reset, with rows of the
project's own on each cell alone at the solcim configuration's five
corners. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending with its reason. Other tools
used are ngspice 45, Icarus Verilog, Yosys, OpenROAD-flow-scripts
(`$FLOW_HOME`), OpenSTA, KLayout, Magic, Netgen and Python 3 with numpy,
scipy, matplotlib, pytest and the klayout package.

## Use

On a fresh machine two commands do all set-up. Before anything else, each
builds a Python environment under build/venv from the pinned versions in
requirements.txt, with the first python3 on PATH (3.11 or later, and on
Debian the python3-venv package). This takes about 20 s and is repeated only
when requirements.txt changes. Every Python step runs in it, the sign-off
benches included, and `HOST_PYTHON=/path/to/python3` builds it from another
interpreter.

| command | what it does |
|---|---|
| `make` | builds the logic for d_cosim, draws the array, and runs the whole column at the typical corner on the default weights, printing each code (3.3 minutes on one core, with a line at the start that says so) |
| `make test` | the unit tests, then `signoff run` on the three configurations in signoff/ side by side, each into its log under build/logs, printed once all end (about 23 minutes on 8 cores) |

`make column WEIGHTS=3,12,5,10,15,0,9,14 ACT=0xa5` converts a user's own
weights, row 0 first, written through the word lines and bitlines, and one or
more activation bytes (`ACT=0xa5,0x0f`), and prints each code against its
count. It takes about 40 s for one activation and 10 s more for each further
one, and refuses a weight above 15, a count of weights other than eight, and
an activation above 0xff. `make column WEIGHTS=... ACT4=15,0,7,3,12,1,9,4`
converts four-bit activations bit-serially, eight values 0 to 15 a vector
and vectors apart by '/' (`ACT4=15,0,7,3,12,1,9,4/1,2,3,4,5,6,7,8`), and
prints the sum after each plane against its expected value; it refuses a
value above 15 and a vector of other than eight values.

Other targets, outside CI:

| target | what it does |
|---|---|
| `make layout` | draws the array, the comparator and the plate reset into build/gds with KLayout's Python module (the environment's python3, or `PYTHON_EXE` where that is set); the comparator and reset take the kit's devices from Magic's generators, run headless |
| `make synth` | synthesises the logic to kit cells and writes the transistor-level netlist that the standby bench runs |
| `make flow` | the stock OpenROAD flow on the logic, printing its routing violations, slack and power (about a minute) |
| `make plots` | the datasheet's plots from the last sign-off run under build/signoff |
| `make budget` | the error budget with its own mismatch runs |
| `make blocks` | block benches at their corners |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, recorded in doc/crossings.md |
| `make -j2 search-checks` | the vref_dac search on the design, on copies with a deliberate error and at count 4, recorded in doc/crossings.md |
| `make netlists` | types out the generated netlists under build/netlists, which sign-off compares with the committed ones |

## Ports

| pin | direction | function |
|---|---|---|
| wl[7:0] | in | word lines, one row a write |
| bl[3:0], blb[3:0] | in | bitline pairs, driven complementary before the word line rises |
| act[7:0] | in | activations, registered at the clock edge that accepts start |
| accumulate | in | sampled with start: 0 begins a new sum with this conversion's code, 1 adds the code to twice the previous sum; tie low in binary use |
| start | in | accepted at a rising clock edge while idle or in cycle 9 of a conversion; it may change only while clk is high, since it opens the logic's clock gate |
| clk | in | 10 MHz |
| rst_n | in | asynchronous reset, active low |
| code[6:0] | out | sum of weight times activation, registered at the edge that ends cycle 8 and held |
| sum[10:0] | out | running sum of the bit-serial mode, registered with code and held; saturates at 2047; equals code with accumulate low |
| done | out | high for cycle 9 of each conversion, straight from a flop |
| vdd | supply | 1.62 to 1.98 V |
| vref | supply | 1.2 V reference, for the column drivers |
| vref_dac | supply | reference of the DAC drivers, tied to vref in the product |

## Conversion

| cycle | action |
|---|---|
| 0 | rising edge accepts start and registers act and accumulate; activations, eval and DAC bits are already low; the row latches load in the low half; the reset, high while idle, rises at the falling edge after a back-to-back start |
| 1 | reset falls at the falling edge |
| 2 | activations, eval and the 64 trial rise at the rising edge; the comparator fires at the falling edge |
| 3 to 8 | each rising edge takes the last decision and sets the next trial; the comparator fires at each falling edge |
| 9 | the edge that begins it registers code and sum with the last decision and sets done; the edge that ends it drops done, activations, eval and the DAC bits |
| tail | after a conversion that no start follows: the reset rises at the falling edge, and the logic then idles with its clock gated off |

While idle the reset holds both plates at ground and the comparator is held in
reset. The logic has a single clock, gated a register group at a time; the
reset and the comparator clock change at falling edges, half a cycle from
every bottom-plate edge.

Writes must fall between conversions, outside cycles 1 to 9. A write moves a
bitcell, and with it a bottom plate, while the plates float, and nothing in
the column blocks it.

## Repository

| folder | contents |
|---|---|
| cells/ | one block a file in hand-written SPICE, and the scripts that type out the array netlist and the column hierarchy |
| layout/ | the array's placement table, its klayout.db drawing script, the centroid check, the drawing scripts of the comparator and plate reset with the kit's devices (kit_devices.py runs Magic's generators), and pictures of the array and the comparator |
| rtl/ | solcim_sar in SystemVerilog |
| benches/ | column decks, their stimulus generator and measurement, block decks in benches/blocks, and the logic's testbench and reset test in benches/logic |
| model/ | the model of errors and noise, its equations (shared with the budget), its block-run decks and its bench |
| flow/ | the script, configuration and constraints of the stock OpenROAD flow on the logic, and the logic's synthesis for the standby bench |
| budget/ | the error budget and its mismatch decks, with the committed results |
| signoff/ | the three configurations, the copied lock and the pending list |
| tests/ | tests of the measurement, model, layout, logic runner, plots and budget code, with their inputs and the planted faults in tests/cases |
| doc/ | datasheet and its plots, design review table, design failure notes, and the crossings and search checks |
