# Solcim column datasheet

Solcim is a charge-domain compute-in-memory column for SKY130. Eight rows
hold 4-bit weights in 6T bitcells, written through word lines and bitlines.
A conversion takes eight binary activations and returns the sum of weight
times activation, 0 to 120, as a 7-bit code at one LSB per unit capacitor and
ratiometric to a 1.2 V reference. Four-bit activations are applied one bit
plane a conversion and summed in the logic, 0 to 1800 on sum[10:0]. The sum is formed as charge on one plate of
a common-centroid array of cap_mim_m3_1 units. A 7-bit SAR converter compares
it with a second plate of the same units through a PMOS-input StrongARM
comparator. The conversion logic runs ten cycles of a 10 MHz clock and gates
its clock to each register group at the edges where it may change. Offset, gain and mismatch are quoted without trim,
since the column has none.

Every figure below names the run that made it and says whether it comes from
the model, the schematic (kit transistors with estimated wire loads) or the
extracted layout. In the column benches every block is kit transistors; the
capacitor array, the comparator and the two plate resets are drawn and
extracted (capacitance only) at each corner, the bitcells and plate drivers
are schematics, and the logic runs in ngspice's d_cosim behind kit standard
cells, except in the standby bench, where the synthesised logic runs as kit
cells at transistor level. "The sign-off run" is `signoff run` on
signoff/solcim.toml, signoff/solcim_array.toml and signoff/solcim_blocks.toml
in .ci/run on a clean clone, in which all three configurations end in
SIGNOFF PASS.

At 100 kS/s the column draws 0.960 uW (limit 1.0 uW). The whole IP draws
2.69 uW at 100 kS/s, count 60:

| part | power | source |
|---|---|---|
| column | 0.960 uW (limit 1.0) | column_power at tt, transistors, extracted array, comparator and resets |
| interface cells | 0.309 uW | column_power at tt, the logic supply |
| conversion logic | 1.418 uW: clock 0.410, sequential 0.510, combinational 0.499 (the project's limit 1.5) | sar_flow, routed netlist at the tt Liberty, gate-level workload |
| whole IP | 2.69 uW | the sum of the three |

The interface cells' share (11 %) is set by the clock: the buffer that
carries the free-running 10 MHz clock into the logic takes 0.097 uW idle or
not, and the comparator clock's buffer 0.139 uW in its seven pulses a
conversion; the split is under Power and standby. The model's figures and
histograms come from the model bench of the same sign-off run.

## Ports

| pin | direction | function |
|---|---|---|
| wl[7:0] | in | word lines, one row a write |
| bl[3:0], blb[3:0] | in | bitline pairs, driven complementary before the word line rises |
| act[7:0] | in | activations, registered at the clock edge that accepts start |
| accumulate | in | sampled with start: 0 begins a new sum with this conversion's code, 1 adds the code to twice the previous sum; tie low in binary use |
| start | in | accepted at a rising clock edge while idle or in cycle 9 of a conversion; changes only while clk is high |
| clk | in | 10 MHz |
| rst_n | in | asynchronous reset, active low |
| code[6:0] | out | sum of weight times activation, registered at the edge that ends cycle 8 and held |
| sum[10:0] | out | running sum of the bit-serial mode, registered with code and held; saturates at 2047; equals code with accumulate low |
| done | out | high for cycle 9 of each conversion, one pulse a conversion, straight from a flop |
| vdd | supply | 1.62 to 1.98 V, 0 to 70 C |
| vref | supply | 1.2 V reference of the column drivers |
| vref_dac | supply | reference of the DAC drivers, tied to vref in the product |

## Timing

A conversion takes ten cycles from the rising edge that accepts start. At
100 kS/s the logic idles between conversions with its clock gated off, both
plates held at ground and the comparator held in reset. At 1 MS/s
conversions run back to back, since start is also accepted in cycle 9.

| cycle | action |
|---|---|
| 0 | the rising edge accepts start and registers act and accumulate; the row latches load in the low half; the plate reset, high while idle, rises at the falling edge after a back-to-back start |
| 1 | the plate reset falls at the falling edge |
| 2 | activations, eval and the 64 trial rise at the rising edge; the comparator fires at the falling edge |
| 3 to 8 | each rising edge takes the last decision and sets the next trial; the comparator fires at each falling edge |
| 9 | the edge that begins it registers code and sum and sets done; the edge that ends it drops done, activations, eval and the DAC bits |
| tail | after a conversion that no start follows: the plate reset rises at the falling edge, then the clock is gated off |

start opens the logic's first clock gate, an OR of clk and the inverted
enable, so it must change only while clk is high; every bench and the
flow's workload launch it 10 ns after a rising edge.

### Bit-serial activations

A four-bit vector takes four back-to-back conversions at 1 MS/s, 40 cycles
(4 us): plane 3 with accumulate low, then planes 2, 1 and 0 with accumulate
high, each with start in cycle 9 of the one before. After each plane sum is
twice the previous sum plus the plane's code, and after plane 0 it is the
sum of weight times activation. sum saturates at 2047. Between vectors the
column may idle or start the next vector at once.

Writes must fall outside cycles 1 to 9 of a conversion. A write moves a
bitcell, and with it a bottom plate, while the plates float, and nothing in
the column blocks it. One row is written in 50 ns with the bitline pair
driven before the word line rises.

## Reference and supplies

The column has no decoupling of its own. Every bench feeds vref from a 1.2 V
source through 100 Ohm, as from a reference buffer, and the figures hold for
that impedance or less. vref_dac must be tied to vref, which the benches do
everywhere except in the code-sigma search, where it is moved alone. Digital
inputs are driven through 1 kOhm with 1 ns edges and the clock with 0.5 ns
edges. The logic's output buffers sit on their own supply in every bench, and
their current is reported with the logic.

## Figures

### Function and transfer

| figure | value | source |
|---|---|---|
| wrong codes, 8 read-backs, 4 products, counts 120 and 105 | 0 of 14 at every corner | column_function, transistors, extracted array |
| sums other than the code, accumulate low, same run | 0 of 14 at every corner | column_function, transistors, extracted array |
| code INL, counts 0 to 120 in steps of 8 at 1 MS/s, endpoint fit | 0 LSB at every corner (limits 1.0 at tt, 1.5) | column_transfer, transistors, extracted array |
| wrong codes of the same run, counts 7 and 105 appended | 0 of 18 at every corner | column_transfer, transistors, extracted array |
| INL resolved by the residue, same sweep | 0.024 LSB at tt, 0.021 at ss_cold, 0.030 at ff_hot, 0.023 at sf_cold, 0.023 at fs_hot | column_transfer, transistors, extracted array, comparator and resets |
| the model's resolved INL, same sweep | 0.0213 LSB, within 0.0105 LSB of the transistors' after the fit and 0.0127 LSB before it (limits 0.3 and 0.1) | model_agreement, model |
| INL and DNL over all 121 counts, the sweep's patterns | 0.024 LSB and 0.027 LSB at most | model |
| gain error | +0.009 %, from the end points of the resolved levels | model |
| the array alone: INL, level error with no fit, group weight error | 0.034 LSB, 0.040 LSB, 0.022 units at tt; worst 0.040 LSB, 0.052 LSB, 0.024 units over tt, ss_cold and ff_hot | array_transfer (solcim_array), extracted array |

### Bit-serial mode

| figure | value | source |
|---|---|---|
| wrong sums, a mixed vector (planes 9,4,15,0,7,12,3,10 on the function weights, 422) and full scale (1800), every plane | 0 of 8 at every corner | column_bitserial_corners, transistors, extracted array, comparator and resets |
| wrong sums, a second mixed vector (6,13,1,8,14,5,11,2, 596) and one on plane 3 alone (256) | 0 of 8 | column_bitserial at tt, the same |
| column energy a four-bit vector, vdd and vref, at 1 MS/s | 35.77 pJ (1800), 37.35 (422), 37.32 (596) and 34.87 (256) at tt; the mean of a corner's two vectors 29.3 pJ at ss_cold, 47.1 at ff_hot, 27.4 at sf_cold and 32.1 at fs_hot | column_bitserial and column_bitserial_corners |
| interface cells' energy a four-bit vector | 9.35 pJ (1800), 8.64 (422), 8.63 (596) and 8.13 (256) at tt | column_bitserial and column_bitserial_corners at tt |
| logic energy a four-bit vector | 55.8 pJ: 5.58 uW on a workload of one vector every 10 us | sar_flow, routed netlist at the tt Liberty |
| four-bit vectors checked sum by sum | 120 from a fixed seed, with full scale and zero, accumulate changing between planes, start in cycle 9, rst_n in a sequence, and saturation | sar_logic, Icarus |

### Offset and code sigma

The code error is the error of the code step at a count, as the vref_dac
search of column_mismatch finds it, so it keeps every offset of a sample. The
specification's code-sigma rows hold its root mean square about the ideal
code. The model takes its comparator sigma from its own 30 mismatch samples
of the extracted comparator at each common mode, five to a run with seeds of
their own: 4.53, 4.11, 3.59 and 3.22 mV at 0.02, 0.1, 0.35 and 0.75 V,
against 3.97 and 3.39 mV from comparator_trip's 30 samples at 0.02 and
0.35 V.

| figure | value | source |
|---|---|---|
| code error at count 60, offset included, no trim, root mean square | 0.698 LSB (0.488 LSB2) over 30 samples (limit 0.8 LSB, stretch 0.5 LSB missed) | column_mismatch, transistors, extracted array, comparator and resets |
| mean and sigma of the same samples | +0.018 LSB and 0.710 LSB | column_mismatch |
| samples that convert count 60 to 60 | 17 of 30 | column_mismatch |
| code error at count 60 without mismatch | -0.0875 LSB (the project's limit +-0.1) | column_mismatch, nominal run |
| the model's code error at count 60, root mean square and sigma | 0.669 LSB and 0.664 LSB from mismatch; 0.665 LSB sigma with the noise estimate | model, 400 dice |
| the model's offset at count 60, drawn patterns | +0.027 LSB (the project's limit +-0.5) | model |
| the model's code sigma against count | 0.83 LSB at most over counts 0 to 120 | model, 400 dice at each count |
| comparator noise at the input | 186 uV rms (0.033 LSB), an estimate from .noise | model, extracted comparator |
| conversions that return their count | 100 % on the nominal column, 55.0 % with a mismatch die for each pattern | model, 200 patterns at each count |

The drawn comparator's offset against its input common mode, over 30
samples at tt (comparator_trip, extracted cell alone, the mean of the trip
points after a decision of each sign, one LSB taken as 5.60 mV at the
plate; 0.02 and 0.35 V from the sign-off run, 0.75 V from
`signoff sim signoff/solcim_blocks.toml comparator_trip --corner tt --at cm=0.75 --samples 30`):

| input common mode | offset sigma | mean |
|---|---|---|
| 0.02 V | 3.97 mV, 0.708 LSB | +0.22 mV |
| 0.35 V | 3.39 mV, 0.605 LSB | -0.01 mV |
| 0.75 V | 3.20 mV, 0.572 LSB | -0.10 mV |

The comparator's schematic before it was drawn (W 8 L 1 latch pmos, one
tail, 2 fF wire estimates) read 3.38, 2.58 and 2.73 mV at the same common
modes (comparator_offset, staircase, schematic).

### Drawn comparator and plate reset

| row (solcim_blocks) | limit | figure | source |
|---|---|---|---|
| offset sigma at 0.02 V, 30 samples | 0.8 LSB | 0.708 LSB | comparator_trip at tt, extracted cell |
| offset without mismatch at 0.02 V | 0.1 LSB | 0 LSB | comparator_trip at tt, extracted cell |
| offset sigma at 0.35 V, 30 samples, stretch | 2.0 mV | 3.39 mV, missed | comparator_trip at tt, extracted cell |
| slower decision at 0.75 V, 0.25 LSB apart | 40 ns | 34.0 ns | comparator_latch at sf_cold, extracted cell |
| wrong or unheld decisions | 0 | 0 at every corner | comparator_latch, extracted cell |
| energy a decision at 0.35 V | 0.755 pJ | 0.739 pJ | comparator_energy at tt, extracted cell |
| plate reset time constant on 2 pF | 10 ns | 6.05 ns | reset_settling at ss_cold, extracted cell |

Extracted wiring at tt (signoff extract): 15.45 fF on each of dp and dn,
8.96 fF on each of lp and ln, 20.92 fF on each input; the plate reset holds
0.73 fF on its plate.

### Power and standby

| figure | value | source |
|---|---|---|
| average power at 100 kS/s, count 60 (act 0x55 on full weights) | 0.960 uW: vdd 0.573, vref 0.386 (limit 1.0); 0.959 uW with the comparator's schematic | column_power, transistors, extracted array, comparator and resets |
| average power at 100 kS/s, count 120 | 0.926 uW | column_power |
| the comparator's share | about 0.517 uW (0.739 pJ a decision, seven a conversion); 0.511 uW on its schematic | comparator_energy, extracted and schematic |
| the logic's interface cells, count 60 | 0.309 uW, apart; 0.327 uW at count 120; 0.209 uW before the comparator was drawn, whose clock inverters are two halves with 23.8 fF of clk wiring | column_power |
| the interface cells' split, count 60 | clock buffer 0.097 uW, the same while idle (the free-running 10 MHz clock); comparator-clock buffer 0.139 uW (1.40 pJ a conversion, seven pulses into the comparator's clock inverters and 23.8 fF of clk wiring); the decision buffer and the 18 buffers to the rows, eval, DAC and resets 0.072 uW | a copy of the column_power deck at tt with the clock and comparator-clock buffers on supplies of their own, to 10.3 us |
| the logic at 100 kS/s in binary use | 1.418 uW: clock 0.410, sequential 0.510, combinational 0.499 (the project's limit 1.5); 3.51 uW before its clock was gated a register group at a time | sar_flow, routed netlist at the tt Liberty with a gate-level workload |
| standby at ff_hot, clock stopped, weights held | 13.95 nA: vdd 1.77, vref 0.11, logic supply 12.07 (limit 100, stretch 20); 9.74 nA with the logic before its clock gates | column_standby, transistors with the synthesised logic, extracted array, comparator and resets |

### Logic

| figure | value | source |
|---|---|---|
| flip-flops, latches, clock gates | 40, 8 (the row activations), 16 kit or2b gates, one at the root and one for each register group below it | Yosys synthesis of solcim_sar |
| failures of the self-checking testbench | 0 | sar_logic, Icarus |
| cells other than buffers between a flop and done | 0 | sar_logic, Yosys netlist |
| outputs unknown after reset | 0 | sar_logic, Icarus |
| shortest time from the reset's fall to a rising activation | 50 ns (at least 40) | sar_logic, Icarus |
| routing violations, setup and hold slack | 0, 9.42 ns, 0.152 ns over the ss and ff Liberty with a 5% derate; no delay cells | sar_flow, stock OpenROAD flow on sky130hd |

### Area

The capacitor array is 16 778 um2 as signoff reports it (solcim_array),
22 x 22 units at a 5.5 um pitch with the dummy ring. The routed logic holds
2 175 um2 of cells on a die of 4 552 um2 (67.5 um a side, 50 % utilisation), as `make flow` reports it (not a
signoff figure). The comparator is 2 069 um2 and each plate reset 21.8 um2
(solcim_blocks). The bitcells and plate drivers are not drawn.

### Open items

Every binding row of the specification is met, and signoff/pending is
empty. The code-sigma stretch is missed: 0.698 LSB rms against 0.5, since
the drawn comparator's offset sigma at 0.35 V is 3.39 mV against an aim of
2.0 mV, which sizing runs show is out of reach within its energy row. The
nominal column sits at -0.0875 LSB at count 60, near its row's 0.1 LSB. The
array's level aim of 0.05 LSB is missed at ss_cold by 0.002 LSB. The
logic's power is held by a row of the project's own at 1.5 uW and reads
1.418 uW, which is 1.5 times the column's; going well below 1 uW needs a
clocking other than a clocked SAR step, such as a self-timed one. Power is
the row with the thinnest margin (0.960 of 1.0 uW).

## Plots

The plots are made by doc/plots.py (`make plots`) from the transistors'
transfer sweep and the code-sigma and code_spread rows of the sign-off run, and from the
model's records of the model bench in the same run, all at tt.

![Transfer](transfer_inl.png)

![Code histogram at count 60](code_histogram_60.png)

![Code sigma against count](code_sigma.png)

![Drawn array](../layout/solcim_cap_array.png)

![Drawn comparator](../layout/solcim_comparator.png)
