Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan, and again later from the specification and the
plan alone. Each row below is a failing case that held, with the fix we carry
and the bench or run that covers it. Rows 10 to 12 come from the second
reading. Rows 13 to 18 come from the review of the first landing (section
"Review of the first landing" of the design review of the column plan,
findings 10 to 15 in order), and rows 19 and 20 from the drawn array. Rows
21 to 29 come from the review of the second landing (findings 16 to 19, 21,
23 and 24) and from the review of the plan's new steps (findings 27 and 28).
Rows 30 to 34 come from the same two reviews and were taken up with the
logic's power and the bit-serial mode (findings 20, 22, 25, 26 and 29). A
figure in the table comes from a schematic simulation unless it says
extracted, and names the bench or run in its last column. The capacitor
array, the comparator and the two plate resets are drawn, and every column
deck simulates them extracted; the bitcells and plate drivers are
schematics. Figures quoted in a row before the comparator was drawn say so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Count 120 at sf_cold and ss_cold puts both comparator inputs near 0.7 V,
       where a standard-threshold PMOS pair carries tens of pA and never
       regenerates within the half cycle.
     - blocks the function
     - Input pair of pfet_01v8_lvt. Its well first sat on the common
       source and now sits on vdd (row 14), which still leaves the pair
       enough current at sf_cold. The hvt tail is a current limit and the
       latch pmos are lvt, for the offset (rows 2 and 14), so the tail drops
       139 to 398 mV by design and the plan's 60 mV bound on it no longer
       applies. A decision at 0.75 V now takes up to 32.1 ns of the 40 ns.
     - comparator_latch at sf_cold, ss_cold and fs_hot (0.75 V and 0.02 V,
       split by 0.25 LSB), make blocks, and at the crossings (make
       crossings). column_function at every corner, which converts counts
       120 and 105 and counts each wrong code (row 13). column_transfer's
       code INL alone would not show a single top code one low.
   * - 2
     - The lvt pair mismatch was taken from the wrong device. At 24 um2 the
       offset is near 0.55 LSB.
     - erodes margin
     - The error budget measures the pair at 9.2 mV um at the gate, below the
       10.9 mV um of the plan. The first comparator still had 16 mV of
       offset, because its latch pmos reached the input almost undivided.
       With a current-limited tail and lvt latch pmos the offset is 2.58 mV
       at a 0.35 V input with a pair of 20 um2 a side (row 14 gives the
       present cell), and the budget weighs each latch device by its
       measured sensitivity at the input.
     - comparator_offset over 30 samples at tt. make budget. column_mismatch
       over 30 samples.
   * - 3
     - Channel charge and drain nodes of the pair cost about 0.85 pJ a
       decision, so the average power nears the limit.
     - erodes margin
     - Seven firings a conversion, comparator held in reset while idle. The
       latch nodes carry the 4 um2 lvt latch gates, above the plan's 15 fF,
       and the comparator takes 0.77 pJ a decision.
     - comparator_energy (100 decisions at 0.35 V, tt), make blocks.
       column_power.
   * - 4
     - With the half unit, every sample within half an LSB reads exactly 60,
       so a code sigma counts crossings instead of measuring the error.
     - misses a binding row
     - A separate vref_dac pin feeds only the DAC drivers. column_mismatch
       bisects it for the code step at count 60, which resolves the error to
       about 0.04 LSB and keeps every offset of the sample.
     - column_mismatch. Tests of the step estimate with known steps, with no
       step and with overlapping trials. make -j2 search-checks runs the
       search on copies with the half unit drawn at 0.7 and 0.3 of a unit
       and with no code step, recorded in doc/crossings.md.
   * - 5
     - Two code INLs of zero agree without showing anything, so the
       model agreement row would be empty.
     - the row shows nothing
     - The transfer bench also prints the INL resolved by the plate residue
       after the last decision, and the agreement row is to hold that figure.
     - column_transfer prints both figures. The row model_agreement holds
       the largest difference between the model's resolved INL and the
       transistors' over the same sweep at tt (model_agreement).
   * - 6
     - The reset falling and the activations rising on one clock edge lets
       the column plate lose charge at count 120.
     - erodes margin
     - The reset rises and falls at falling edges, half a cycle away from
       every bottom-plate edge, with 50 ns between the reset falling and the
       activations rising.
     - column_function at every corner, which converts counts 120 and 105
       after the reset, so a charge loss at the top of the range gives a
       wrong code there. column_transfer's code INL would pass a count of
       120 read as 119. The logic testbench checks that the reset is low
       40 ns before any activation rises (the project row
       logic_reset_spacing of sar_logic).
   * - 7
     - The planned benches exceeded the CI time aim.
     - erodes margin
     - Weights preset by .ic outside column_function and column_transfer, a
       time step free to grow to 50 ns between edges, the fault aimed at
       column_function at tt alone.
     - CPU seconds per simulated microsecond and the sign-off wall time are
       recorded in the failure notes.
   * - 8
     - Minimum-length bitcell pull-ups and the logic's interface cells can
       exceed the standby limit at ff_hot.
     - misses a binding row
     - Bitcell and NAND channels of 0.3 um. Interface cells on their own
       supply, reported apart.
     - column_standby at ff_hot, each supply printed apart.
   * - 9
     - The vref inverter's PMOS has only 1.2 V of gate drive and no overdrive
       at sf_cold if drawn at 0.3 um.
     - blocks the function
     - That PMOS stays at 0.15 um with its well on vref.
     - driver_settling at sf_cold (8 units to a tenth of an LSB within 20 ns),
       make blocks.
   * - 10
     - The drawn array is never checked by DRC or LVS, extracted or
       simulated, so a swapped or coupled bottom-plate route would pass every
       row.
     - misses a binding row
     - The array is drawn by a klayout.db script and signed off in its own
       configuration of kind analog (DRC in KLayout and Magic, LVS,
       extraction of capacitance). Its extraction replaces the schematic
       array in every column deck at every corner.
     - solcim_array (drc, lvs, pex, array_inl_tt, array_inl_corners and
       its faults). Every column bench of solcim.
   * - 11
     - After a conversion the logic idled with 48 drivers high and the plates
       near 0.7 V, a state that the standby bench never entered.
     - misses a binding row
     - Activations, eval and the DAC bits fall at the rising edge that ends
       cycle 9, and the code has its own register. While idle the reset holds
       both plates at ground.
     - column_standby runs a count-120 conversion before the clock stops.
   * - 12
     - The plan did not say when act is sampled, and three readings of it
       give different codes when act changes during a conversion.
     - misses the main function
     - act is registered at the rising edge that accepts start and ignored
       until the next accepted start. start is accepted only while idle or
       in cycle 9.
     - column_function moves act to its complement from cycle 1 to the next
       accept. The logic testbench changes act in cycles 1 and 5 and checks
       every code (logic_bench of sar_logic).
   * - 13
     - Count 120 read as 119 gives an INL of 0.94 LSB, under both INL
       limits, and column_function stopped at count 68, so no row counted a
       wrong code at the top of the range.
     - misleads
     - column_function rewrites every row to 15 through the word lines and
       bitlines after its first products, then converts counts 120 and 105
       (a top bit pattern). Rows 1 and 6 now name it as their cover.
     - function_tt and function_corners, 14 codes at every corner.
   * - 14
     - Comparator offset at a low input common mode was 9.3 mV sigma at
       0.02 V (1.6 LSB), three times the count-60 figure, where sparse
       activations put most conversions.
     - misses the code-sigma limit at small counts
     - Gate shifts showed that the pair was in triode at a low input
       because its well on the tail took away its body effect, so dp and dn
       climbed before the latch pmos conducted. The pair's well is on vdd,
       the hvt tail is W 1 L 2, the latch pmos are lvt W 8 L 1, and the
       reset gates and the tail gate have their own inverters. Lifting the
       decision common mode in the array was not needed. Offset sigma over
       30 samples at tt is 3.38 mV (0.604 LSB of the balanced array) at 0.02 V, 3.04 mV at
       0.1 V, 2.58 mV at 0.35 V and 2.73 mV at 0.75 V.
     - The project row comparator_offset_low_input (30 samples at 0.02 V,
       tt, at most 0.8 LSB). The vref_dac search at count 4 (make
       search-checks).
   * - 15
     - The logic's 46 flip-flops and its leakage are outside the power and
       standby figures.
     - may miss standby
     - The logic gates its own clock with the kit's dlclkp_1 while idle,
       and one 4-bit step count replaces the cycle counter, busy, eval, the
       one-hot trial, fire and done, which leaves 35 flip-flops. The flow
       takes the logic's power at tt from a gate-level workload at
       100 kS/s, and the standby bench runs the synthesised netlist as kit
       cells at transistor level, so current_na counts the logic's supply.
       The logic now gates its clock a register group at a time with the
       kit's or2b gates (row 32) and has 40 flip-flops and 8 latches.
     - standby at ff_hot, 13.95 nA with 12.07 nA from the logic supply
       (extracted array, synthesised logic; 9.64 and 7.86 nA before row
       32). logic_power of sar_flow, 1.418 uW at 100 kS/s (3.51 uW before
       row 32), reported apart from the column's power.
   * - 16
     - The power row rested on two seeded low counts (13 and 0).
     - misleads
     - column_power converts count 60 and count 120 in their own 10 us
       periods at 100 kS/s, prints both, and holds the larger as power_uw.
     - power, 0.946 uW at count 60 and 0.898 uW at count 120 (tt, extracted array).
   * - 17
     - The standby stretch was missed by 2.4 nA.
     - misses a stretch row
     - Device currents in a transient at ff_hot put 21 nA in the NOR latch,
       where one pfet_01v8 of W 0.84 L 0.15 is off at full drain voltage.
       The NOR pmos are hvt.
     - standby and standby_stretch, 1.78 nA at ff_hot (extracted array).
   * - 18
     - The code-sigma row is a sigma about the mean, so a systematic error
       at count 60 never shows in it.
     - misleads
     - A stretch row code_mean prints the mean of the same 30 samples
       beside the sigma, and the README quotes it as the offset.
     - code_sigma and code_mean, 0.472 LSB sigma and -0.43 LSB mean over 30 samples (tt, extracted array).
   * - 19
     - Adjacent column and DAC straps of the drawn array coupled the plates
       by 46.4 fF (extracted array).
     - erodes margin
     - A grounded met4 line between every two straps, tied through via3 to
       a met3 line that reaches the ring's frame, cuts it to 3.7 fF. The
       substrate under the array is tied to vss by a tap, so the
       extraction keeps no floating substrate node.
     - The extracted array of solcim_array (pex).
   * - 20
     - A route slip in the drawn array (two DAC bits' bottom-plate routes
       swapped, or a column route run beside the DAC top plate) passes the
       centroid check.
     - misses a binding row
     - Swapped routes change the connectivity, so LVS refuses them. A
       column route beside the DAC plate keeps the connectivity, and
       array_transfer prints the charge each bottom net alone puts on the
       other plate. The project row array_cross_coupling holds it within
       0.15 LSB. The clean array gives 0.086 LSB at most (bdac6, ff_hot,
       extracted), and bcol30 run under the DAC route gives 0.33 to 0.40.
     - Faults swapped_dac_routes (LVS) and column_route_under_dac
       (array_cross_coupling) of solcim_array.
   * - 21
     - The drawn array weighed each group 6.3 to 9.6 % above its units,
       unevenly, from the fringe of its own tracks toward its own strap and
       the other plate's. Count 60 sat at -0.31 LSB without mismatch and the
       resolved INL was 0.15 LSB against 0.01 on the schematic array.
     - misses a stretch row
     - One grounded met2 sheet fills the array, under every strap between
       the units and over every track, so Magic's fringe from a strap edge
       ends on the sheet or on a unit's own met3. The tracks run in li under
       it and the stubs in met1, the trunks sit next to the ring so that
       every row end has the same strap end, and a met4 trim on the DAC
       trunk balances the plates' wiring. The group weights lie within
       0.024 units of their units, the level within 0.052 LSB of its count
       and the resolved INL is 0.026 to 0.040 LSB (extracted array).
     - array_level, array_weight and array_inl at tt, ss_cold and ff_hot
       (solcim_array); nominal_count60 and code_mean (solcim).
   * - 22
     - The code-sigma rows held a sigma about the mean, so the offset that
       the specification includes never counted.
     - misleads
     - The locked rows hold the mean square code error about the ideal
       code, which column_mismatch prints for each sample beside the code
       error. The documents quote root mean square, mean and sigma, and the
       share of samples that return 60 (stretch rows code_mean, code_spread
       and code_right).
     - code_sigma and code_sigma_stretch (solcim).
   * - 23
     - array_cross_coupling took the plates' mutual share as the median
       over the nets, which absorbs a coupling that most column nets share
       toward the DAC plate, a gain between the plates that no array row
       saw.
     - misleads
     - The share comes from the capacitance between the plates in the
       extracted netlist, over the plate's total. A gain between the plates
       is held by the level row, which has no fit.
     - array_cross_coupling and array_level; the fault trim_on_column_trunk
       (caught by array_level at 0.16 to 0.27 LSB, INL unchanged); a
       measurement test with a coupling shared by every column net.
   * - 24
     - column_transfer printed wrong_codes but no row held it, and the
       sweep's counts, all multiples of 8, never kept DAC bits 0 to 2.
     - misleads
     - The project row transfer_codes holds wrong_codes at 0 at every
       corner. The 1 MS/s run appends counts 7 and 105 after the sweep,
       outside the INL.
     - transfer_codes at every corner.
   * - 25
     - column_power measured both periods under the same names, so a run
       that stopped early printed the first period's figures for the second.
     - misleads
     - Each period has its own measures. The deck prints the time it
       reached, and the measurement refuses a run short of 20.3 us or a
       period without its figures.
     - A measurement test on a truncated log (tests/cases); power.
   * - 26
     - The model took its comparator sigma from 12 samples, and
       model_agreement compared only the endpoint-fitted resolved INL, which
       hides offset and gain.
     - misleads
     - 30 samples at each common mode, run five to a deck with seeds of
       their own. The agreement bench also prints the largest difference of
       the resolved levels before the fit, held within 0.1 LSB. The model's
       30 samples still read above the transistors' (3.39 against 2.58 mV at
       0.35 V), so its code sigma stays higher.
     - model_level_agreement (solcim); the model bench.
   * - 27
     - On a machine whose python3 is the system's, pip refused to install
       and .ci/run stopped, and make imported numpy with nothing to install
       it.
     - blocks a new user
     - The Makefile builds a virtual environment under build/ from
       requirements.txt and runs every Python step in it, and .ci/run keeps
       only the apt installs and calls make test.
     - .ci/run on a clean clone with /usr/bin/python3 first on PATH and an
       empty HOME.
   * - 28
     - The array's targets did not add up: a gain of 0.2 %, sixteen groups
       each 0.05 units off and a half unit 20 % off can each be met while
       count 60 misses the stretch.
     - the stretch is missed with every target met
     - One target at every count of the array's sweep, the resolved level
       within 0.1 LSB of its count with no fit (aim 0.05), with each
       group's weight within 0.05 units as a diagnostic, and the nominal
       column at count 60 within 0.1 LSB.
     - array_level, array_level_aim and array_weight (solcim_array);
       nominal_count60 (solcim).
   * - 29
     - The column's power row had 0.052 uW of margin, and the balance adds
       capacitance.
     - misses a binding row
     - The balance may add 0.02 uW. The first sheet covered met1 tracks
       and cost 0.056 uW of vref power (1.007 uW, failures note). The tracks
       now run in li, each stub stops at its own track and the sheet keeps
       0.3 um from each capm, so the vref power rose from 0.377 to
       0.386 uW and the column's from 0.948 to 0.959 uW (before the
       comparator was drawn). The drawn comparator has a row of its own on
       its energy a decision, within 0.755 pJ: the first drawing took
       0.974 pJ, and after its sizes and routes changed (failures note) the
       extracted cell takes 0.739 pJ. With the array, comparator and resets
       drawn the column draws 0.957 uW (vdd 0.570, vref 0.386), and the
       interface cells 0.306 uW, up from 0.209, for the comparator's clock
       inverters in two halves and 23.8 fF of clk wiring. With the logic
       gated a register group at a time the column draws 0.960 uW (vdd
       0.573) and the interface cells 0.309 uW.
     - power at tt (solcim); comparator_energy at tt (solcim_blocks).
   * - 30
     - done was a decode of the binary step counter (step == 15). At 0111
       to 1000, 1011 to 1100 and 1101 to 1110 unequal clock-to-Q delays can
       show 1111 for a moment, so a host that takes done as an edge reads
       the previous code. Zero-delay benches cannot show it.
     - may fail in silicon
     - done is a flop of its own, clocked by the gate of DAC bit 0, which
       opens at the edges that end cycles 7, 8 and 9. The step is now
       Gray-coded as well, so each edge of a conversion flips one state bit.
     - logic_done_flop (sar_logic): no cell but a buffer between a flop and
       done in the synthesised netlist, 0 cells.
   * - 31
     - The README opened with "under 1 uW at 100 kS/s" while the IP drew
       4.67 uW with its interface cells and logic.
     - misleads
     - README and datasheet give the whole IP's power at the top beside
       the column's row: column 0.960, interface cells 0.309 and logic
       1.418 uW, 2.69 uW in all at 100 kS/s, with the interface cells'
       share and what sets it.
     - power (column_power at tt, with the interface cells' figure);
       logic_power_budget (sar_flow).
   * - 32
     - A logic row of 1.0 uW at 100 kS/s cannot be met with a clocked SAR:
       the clock alone sets a floor near 1.1 uW with one gate for the
       registers that change once a conversion.
     - the row can never be met
     - The project's row holds the logic within 1.5 uW in binary use. The
       logic went further than one gate: a root gate and one kit or2b gate
       for each state bit, each DAC bit, the reset flop, the inputs, the
       code and sum, and the row latches, so every flop takes only the
       edges at which it may change. The 37 delay buffers were the
       placement's port buffers and went with them. Routed: 1.418 uW, clock
       0.410, sequential 0.510, combinational 0.499 uW; 5.58 uW on one
       four-bit vector every 10 us.
     - logic_power_budget, flow_routing, flow_setup and flow_hold
       (sar_flow, routed, tt Liberty for power).
   * - 33
     - done taken from the gated result registers is set in cycle 9 and has
       no edge to clear it until the next conversion, so at 100 kS/s a host
       that waits for done to rise never sees a second edge.
     - blocks the function
     - The done flop is set at the edge that ends cycle 8 and cleared at
       the edge that ends cycle 9, from a gate that opens at both.
     - logic_bench (sar_logic): one done pulse a finished conversion,
       exactly one cycle wide; logic_done_flop.
   * - 34
     - A new accumulate input left floating is X in Icarus, which the reset
       test refuses, and in SPICE a floating input to the interface cells
       draws crowbar current that lands in standby.
     - misses a binding row
     - accumulate is driven in every bench: through 1 kOhm from a source in
       every column deck, column_power and column_standby included (low, or
       the bit-serial schedule), by the flow's power bench, and in the reset
       test, which holds it unknown with the other inputs until the reset
       has been checked and then low.
     - logic_reset (sar_logic), 0 unknowns; standby at ff_hot (solcim),
       13.95 nA with the new logic at transistor level.

Checked and found sound in the first reading: the half unit keeps its ratio
across the capacitor corners, the reset settles in a few ns, plate leakage at
ff_hot is far below the 1.3 nA that 0.1 LSB allows, vref through 100 Ohm
settles in a few ns, and writes through the 1 kOhm bitline sources succeed at
fs_hot.

The smaller points of the review of the first landing were handled as
follows:

- The plate reset's pmos has its source near ground and its body at vdd, so
  it hardly conducts at the plates' voltages. Its comment claimed otherwise
  and now says that it is kept for its overlap charge, which offsets part of
  the nmos injection. The reset figures are unchanged (reset_settling).
- The hvt tail turned on before the reset nfets released. The reset gates
  and the tail gate now have their own inverters, skewed so that the resets
  release 0.22 to 0.25 ns before the tail conducts and the tail turns off
  0.15 to 0.38 ns before the resets close, at all five corners (a scratch
  deck of the comparator's schematic before it was drawn). The drawn cell
  splits each inverter and the tail into two halves with other sizes
  (the clkb pull-up twice as strong, the tail halves L 2.5); its skew was
  not measured again, and its latch, energy and offset rows hold on the
  extracted cell.
- The failure note on the budget's lowest total quoted the first
  comparator's budget. It now names both figures.
- The README now says that writes must not fall in cycles 1 to 9 of a
  conversion, because a write moves a bottom plate while the plates float.
- The README's run time now comes from a run of .ci/run on a clean clone.
