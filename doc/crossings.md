# Crossings and search checks

## Crossings

The locked corners take slow transistors cold and fast transistors hot, and
where they move the resistors and MIM, they move them the same way as the
transistors. The specification's ranges also allow fast transistors at low
supply, and passives turned against the transistors. We run each block's
shortest bench once at these crossings, outside CI:

| corner | transistors | vdd | temperature | resistors and MIM |
|---|---|---|---|---|
| slow_cold | ss | 1.62 V | 0 C | high |
| fast_hot_low_supply | ff | 1.62 V | 70 C | low |
| fast_cap_high | ff | 1.98 V | 70 C | high |
| slow_cap_low | ss | 1.62 V | 0 C | low |

slow_cold is the locked ss_cold, repeated so that one run holds every crossing.
The two passive crossings are ff_hot and ss_cold with their resistors and MIM
turned the other way (the kit moves res and cap together).

The corners live in benches/crossings.toml, outside signoff/, because a corner
added to the project's configuration would run every row there in CI. `make
crossings` runs comparator_latch, driver_settling, reset_settling and
bitcell_write on the schematic, and array_transfer on the drawn array
extracted at each corner, at all four corners in about 15 s with two cores,
and prints the table that signoff leaves in build/crossings/spec/table.md.
The limits are those of the plan: a decision within 40 ns, a plate driver
settled to 0.1 LSB within 20 ns, and a reset time constant under 10 ns that
leaves under 0.1 LSB (0.58 mV) after one cycle. Plate leakage must stay under
0.1 LSB over a 1 us conversion, which is 1.16 nA on the 2 pF plate of the
bench. A write must land within the 40 ns word-line pulse and hold after it,
and the array's INL is held to the specification's 1.5 LSB.

## Results at the crossings

Every figure below is from `make crossings` (one run a corner, no mismatch).
The array figures come from the extracted array, every other from the
schematic.

| bench and figure | limit | slow_cold | fast_hot_low_supply | fast_cap_high | slow_cap_low |
|---|---|---|---|---|---|
| comparator_latch, latch_ns_cm075_pos | 40 ns | 31.0 | 16.5 | 9.69 | 31.0 |
| comparator_latch, latch_ns_cm075_neg | 40 ns | 31.0 | 16.5 | 9.69 | 31.0 |
| comparator_latch, latch_ns_cm002_pos | 40 ns | 28.1 | 24.1 | 14.6 | 28.1 |
| comparator_latch, latch_ns_cm002_neg | 40 ns | 28.1 | 24.2 | 14.6 | 28.1 |
| comparator_latch, wrong_decisions | 0 | 0 | 0 | 0 | 0 |
| driver_settling, settle_rise_ns | 20 ns | 4.00 | 1.77 | 2.18 | 3.09 |
| driver_settling, settle_fall_ns | 20 ns | 1.37 | 1.00 | 0.87 | 1.22 |
| reset_settling, tau_ns | 10 ns | 6.05 | 4.79 | 4.15 | 6.05 |
| reset_settling, residue_mv | 0.58 mV | 0.152 | 0.169 | 0.218 | 0.152 |
| reset_settling, leak_pa | 1160 pA | 0.12 | 1.62 | 1.26 | 0.12 |
| bitcell_write, write_one_ns | 40 ns | 0.40 | 0.31 | 0.32 | 0.40 |
| bitcell_write, write_zero_ns | 40 ns | 0.21 | 0.15 | 0.24 | 0.21 |
| bitcell_write, wrong_writes | 0 | 0 | 0 | 0 | 0 |
| array_transfer, inl_lsb (extracted) | 1.5 LSB | 0.026 | 0.040 | 0.026 | 0.040 |
| array_transfer, array_level_error_lsb (extracted) | 0.1 LSB | 0.052 | 0.045 | 0.052 | 0.045 |
| array_transfer, array_weight_error_units (extracted) | 0.05 units | 0.020 | 0.026 | 0.017 | 0.028 |
| array_transfer, cross_coupling_lsb (extracted) | 0.15 LSB | 0.007 | 0.027 | 0.007 | 0.027 |

Every block meets its limits at every crossing. The comparator is slowest at
slow_cold, where a decision at 0.75 V takes 31.0 ns of the 40 ns allowed, so
this is the crossing to rerun after any change to the comparator. The
comparator, reset and bitcell benches load plain capacitors or kit
transistors alone, so their figures at slow_cap_low equal those at slow_cold.
driver_settling and array_transfer see the MIM corner. The array's figures
follow the MIM corner rather than the transistors (INL 0.040 LSB with low
capacitance, 0.026 LSB with high), and come from the balanced array of the
latest `make crossings` run.

## Search checks

The code_sigma row rests on the vref_dac search of column_mismatch, which
resolves the code error at count 60 to 0.075 LSB. `make search-checks` runs
the search at tt on the schematic without mismatch (`signoff sim ...
--schematic --samples 0`), once on the design and once on each of three copies
of the working tree that carry a deliberate error from tests/cases, then
judges the results with `benches/measure.py search_checks`. The verdicts go to
build/search_checks/results.txt, and the target fails if a check goes wrong. It takes about
six minutes with `make -j2`.

A half unit drawn at 0.7 of a unit lifts the column plate by 0.2 of a unit.
The plate's total grows by the same 0.2 of a unit, which scales the count's
charge down, so the code error at count 60 moves by 0.2 x (1 - 60.5 / 192.5),
that is 0.137 LSB, rather than by 0.2 LSB. Each search ends within 0.0375 LSB,
so a shift is held to within 0.08 LSB of that figure.

| check | change in the copy | expected | measured |
|---|---|---|---|
| design | none | | -0.0125 LSB |
| half_unit_0p7 | xhalf_col at w = l = 1.73 (0.698 of a unit) | +0.137 LSB from the design | +0.150 LSB |
| half_unit_0p3 | xhalf_col at w = l = 1.08 (0.299 of a unit) | -0.137 LSB from the design | -0.150 LSB |
| search_no_step | bracket 0.70 to 0.80, where every trial of 60 is kept | the measurement fails | failed: no code step between scales 0.7 and 0.8 |

The search also runs at count 4 (column_mismatch_low, one row of weight 4
active), where both plates sit near 26 mV and the comparator's offset at a low
common mode matters most. Its bracket of 0.75 to 1.5 spans -1.5 to +1.5 LSB.
Without mismatch the code error at count 4 is +0.012 LSB (tt, schematic). This
run has no mismatch, so it shows the systematic part only. The spread that
comparator offset adds at low counts is held by the row
comparator_offset_low_input instead.

The last run of `make -j2 search-checks` took 9 minutes with the present
comparator, and every check went as expected (build/search_checks/results.txt).
