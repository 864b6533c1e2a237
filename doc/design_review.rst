Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan, and again later from the specification and the
plan alone. Each row below is a failing case that held, with the fix we carry
and the bench or run that covers it. Rows 10 to 12 come from the second
reading. Every figure in the table comes from a schematic simulation by the
bench or run in its last column.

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
     - Input pair of pfet_01v8_lvt with its well on the common source. The
       hvt tail is a current limit and the latch pmos are lvt, for the
       offset (row 2), so the tail drops 98 to 328 mV by design and the
       plan's 60 mV bound on it no longer applies. The latch bench prints
       the drop and every decision.
     - comparator_latch at sf_cold, ss_cold and fs_hot (0.75 V and 0.02 V,
       split by 0.25 LSB), make blocks. column_function and column_transfer
       at every corner.
   * - 2
     - The lvt pair mismatch was taken from the wrong device. At 24 um2 the
       offset is near 0.55 LSB.
     - erodes margin
     - The error budget measures the pair at 9.2 mV um at the gate, below the
       10.9 mV um of the plan. The first comparator still had 16 mV of
       offset, because its latch pmos reached the input almost undivided.
       With a current-limited tail and lvt latch pmos of 4 um2 the offset
       is 3.27 mV at a 0.35 V input with a pair of 20 um2 a side, and the
       budget weighs each latch device by its measured sensitivity at the
       input. The offset rises at a low input common mode.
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
       step and with overlapping trials. The whole-run tests with the half
       unit drawn at 0.7 and 0.3 of a unit are not built yet.
   * - 5
     - Two code INLs of zero agree without showing anything, so the
       model agreement row would be empty.
     - the row shows nothing
     - The transfer bench also prints the INL resolved by the plate residue
       after the last decision, and the agreement row is to hold that figure.
     - column_transfer prints both figures. The model is not built yet.
   * - 6
     - The reset falling and the activations rising on one clock edge lets
       the column plate lose charge at count 120.
     - erodes margin
     - The reset rises and falls at falling edges, half a cycle away from
       every bottom-plate edge, with 50 ns between the reset falling and the
       activations rising.
     - column_transfer at every corner, which ends at count 120. The logic
       bench assertion is not built yet.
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
     - Not built yet. The array layout gets a configuration of kind analog
       with DRC, LVS and extraction, and its extracted netlist replaces the
       schematic array in column_function and column_transfer.
     - Listed in signoff/pending.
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
       accept. The logic bench is not built yet.

Checked and found sound in the first reading: the half unit keeps its ratio
across the capacitor corners, the reset settles in a few ns, plate leakage at
ff_hot is far below the 1.3 nA that 0.1 LSB allows, vref through 100 Ohm
settles in a few ns, and writes through the 1 kOhm bitline sources succeed at
fs_hot.
