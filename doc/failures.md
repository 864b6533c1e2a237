# Design failures

Each entry is a failure met while designing, with its cause and fix. Every
figure comes from a schematic simulation, named in its entry.

## Comparator tail too small at fs_hot
In comparator_latch, the first tail of W 2 um dropped 112 mV at fs_hot with
both inputs at 0.75 V, because the fast lvt pair draws more current there. A
tail of W 4 um dropped 56 mV at fs_hot and under 15 mV at sf_cold and ss_cold.
The tail has since become a current limit (see the comparator offset below).

## Comparator sign check counted every decision wrong
The latch bench built its sign sequence with `compose ... values -1 1 -1 1 -1`,
which ngspice reads as an expression of three elements. The bench now toggles
the sign each cycle. The cell was never wrong.

## .noise would not run beside a restricted .save
ngspice refuses a noise analysis while `.save` limits the saved vectors ("no
data saved for Noise analysis"). The noise bench runs `save all` before
`noise`.

## Reset charge injection near the residue limit
In reset_settling, the first plate reset had an NMOS of W 0.84 um, whose
channel charge left a residue of 0.45 mV at ff_hot against the 0.6 mV (a tenth of an LSB) allowed.
At W 0.42 um the residue is 0.22 mV and the time constant 6 ns at ss_cold.

## Driver bench measured nodes it did not save
The first driver settling deck measured vref and vdd, which its `.save` had
left out, so every measure failed. The deck saves them now.

## Budget runs shared one seed
In `make budget`, with one seed in every mismatch deck, the 24 um2 and 6 um2 pair runs drew the
same numbers scaled by area and gave 8.49 and 8.50 mV um. Each deck now takes
the seed plus its index.

## Budget sizing assumed a monotonic total
The pair search first assumed that the code sigma falls as the pair grows, and
reported 0.5 LSB as out of reach. A larger pair also loads both plates, so the
total has a minimum. The search now finds the first crossing on a grid and
bisects it. The 0.41 LSB near 87 um2 found then came from the budget of the
first comparator, before its latch term was weighed. The budget of the
present comparator (budget/results.md) puts the lowest total at 0.347 LSB
near 104 um2, and 0.526 LSB at the pair of 20 um2 that is built.

## Whole-column time step pinned at 1 ns
`tran 1n` makes 1 ns the largest step in ngspice, so the first whole-column
deck took 44 000 points for 16.85 us and 26 s of CPU a simulated microsecond.
With `tran 10n` the step grows between edges and the same deck takes about
13 s/us with the comparator stood in by a behavioural model in a scratch copy.
With the transistor comparator, column_function at tt (12.85 us, four
products) took 311 s of CPU with `tran 10n` and 281 s with `tran 50n`, with
the same codes and plate residues within 0.01 mV, so the column decks run
with `tran 50n` at about 22 s/us.

## Transfer runs over ten minutes
In the first whole sign-off run with every core busy, column_transfer took
611 to 641 s at four corners, over the 10 minutes that the plan allows a run,
and the run took 38 minutes. With reltol 1e-3 in place of 1e-4, column_transfer
at tt alone took 181 s instead of 340 s, with the same codes and a resolved
INL of 0.009 LSB instead of 0.001 LSB, far below every limit that reads it.
Every deck that signoff runs now uses reltol 1e-3. The whole sign-off run then took 12.5
minutes on 8 cores, and no run took more than 180 s.

## Search probes void after reset
The first column_mismatch deck ran one transient a probe with `alterparam`
and `reset`. The logic in d_cosim does not restart on `reset`, so every probe
after the first saw an idle SAR. The search now runs all probes in one
transient, stopping after each decision at the trial of 60 and moving vref_dac
with `alter` before the next conversion. In the same deck, `>` in a `let`
expression was taken as an output redirect; the deck uses `gt` and `ge`.

## Every code one low on floating plates
With the first comparator in the column, every code of column_function at tt
came out one below
its count, although the comparator bench decided 0.25 LSB right. When the
comparator fires, the pair's channel charge kicks both floating plates up by
about 70 mV within 1 ns. The DAC plate, with eight units a driver, has slower
bottom-plate drivers behind its units than the column plate, so for that
nanosecond the DAC plate sat 4.4 mV higher and the trial at the count was
rejected. Inverters of about 1 kOhm in the plate drivers, and a clock inverter
that turns the tail on over about 2 ns, cut the difference during the
decision to about 0.6 mV, and every code at tt is right. The slow clock
inverter has since given way to the current-limited tail (see below).

## Comparator offset far above the budget
The first column_mismatch run spread the code error at count 60 to 1.96 LSB
sigma, and the staircase bench comparator_offset gave 16 mV sigma at a 0.35 V
input against the 3 mV that the budget had taken from the pair alone. Gate
shifts of one device at a time, at tt in a scratch copy, showed why. With a
W 8 tail switch, dp and dn reach the tail within 1 ns, before the latch pmos
turn on, so the pair is in triode when the decision is made. One latch pmos
moved the input by 1.55 mV for each mV at its gate, and the two of them gave
14.6 mV of the offset.

We recorded these tries (30 samples of comparator_offset at tt unless noted):

| try | offset sigma |
|---|---|
| fast clock inverter | 16.6 mV |
| and reset nfets W 1 L 0.5 | 11.8 mV |
| and latch devices W 4 L 1 | 12.7 mV |
| pair at four times the area | 9.5 mV |
| larger NOR latch | 15.7 mV |
| weak tail W 0.42 L 4 alone | no decision at a 0.02 V input in comparator_latch |
| hvt latch pmos, or a weak tail alone | worse, by gate-shift sensitivity |

The fix needs both parts at once. The tail is now a current limit (hvt W 1
L 0.5), so the pair runs near weak inversion, and the latch pmos are lvt
(W 4 L 1), so they turn on while the pair is still in saturation. The slow
clock inverter is no longer needed, because the tail itself limits the rate
at which the plates give up the pair's charge. The latch pmos now move the
input by 0.34 mV a mV, and comparator_offset gives 3.27 mV sigma. A
two-stage comparator with a dynamic preamp reached 3.08 mV in a scratch copy
but gave a wrong decision at ff_hot with a 0.02 V input, so it was not taken.

The offset still depends on the input common mode. A scratch staircase with
12 seeds gave 9.3 mV at 0.02 V, 6.8 mV at 0.1 V, 2.9 mV at 0.35 V and 1.8 mV
at 0.75 V, because at a low input the limited tail sits near 0.5 V and the
pair is back in triode when the latch turns on. Only count 60 has a row, so
this stands in signoff/pending for the model to carry.

## Pair in triode at a low input common mode
comparator_offset gave 11.2 mV sigma at a 0.02 V input (30 samples, tt)
against 3.57 mV at 0.35 V. Gate shifts at 0.02 V in a scratch copy moved
the input by 1.54 mV for each mV at one latch pmos. The cause was the pair's
well on the tail: without body effect the pair's threshold is low, so at a
low input dp and dn climbed to about 0.72 V before the latch pmos, with
their wells on vdd, conducted, and the pair was in triode by then. With the
pair's well on vdd its threshold rises by about 0.2 V at a low input (a DC
point gave 1.5 nA against 450 nA at 0.48 V of gate drive), which took the
latch share down to 0.72 mV a mV, and to 0.46 with a tail of L 2 and latch
pmos of W 8 L 1.

We recorded these tries (30 samples of comparator_offset at tt; latch time
the worst of sf_cold, ss_cold and fs_hot):

| try | 0.02 V | 0.35 V | worst latch | result |
|---|---|---|---|---|
| as built | 11.2 mV | 3.57 mV | | |
| latch pmos wells on the tail | 22.3 mV, 8 runs with no turn | 6.8 mV | | rejected |
| latch pmos wells on their sources | 36 mV, 19 runs with no turn | 16.9 mV | 212 ns at fs_hot | rejected |
| the above with a tail of L 2 | 17.7 mV | 3.6 mV | 43.7 ns, 3 wrong | rejected |
| tail of L 2 alone | 18.3 mV | 3.23 mV | 38.5 ns, 1 wrong | rejected |
| pair well on vdd | 5.13 mV | 3.21 mV | 11.6 ns | taken further |
| and latch wells on the tail | 11.8 mV | 5.58 mV | 13.5 ns | rejected |
| pair well on vdd, tail L 2 | 4.27 mV | 2.90 mV | 28.6 ns | |
| and latch pmos W 8 L 1 | 3.76 mV | 2.95 mV | 31.7 ns | |
| and skewed clock inverters, hvt NOR latch | 3.38 mV | 2.58 mV | 32.1 ns | taken |
| the above with a tail of W 1.5 | 3.89 mV | 2.56 mV | 26.4 ns | rejected, 0.853 pJ |

Latch pmos with their wells on the tail rose to 0.15 to 0.25 V through their
gate to well capacitance before dp moved, and with their wells on their
sources lp and ln rose together to 0.6 V, so the small latch nfets decided.
The decision is slower than before (32.1 ns at sf_cold against 10.6 to 12.9
ns), which leaves 8 ns of the 40 ns.

## Offset staircase was a ramp
The first comparator_offset deck moved its inputs linearly between steps, so
each decision saw the input move while it was made. The deck now steps the
input while the comparator is in reset. The old cell reads 3.57 mV at 0.35 V
on the new deck against 3.27 mV on the old one. In the same deck, `meas ...
find v(outp)-v(outn)` failed with "no such vector", so the difference is
made with `let` first.

## NOR latch leaked in standby
column_standby at ff_hot drew 22.4 nA. A transient of the comparator alone at
ff_hot, idle after a decision, put 21 nA in the NOR stack whose output is
low, where one pfet_01v8 of W 0.84 L 0.15 is off with full drain voltage
across it (a DC point gives 21 nA there, and 28 pA for the hvt device). With
hvt NOR pmos column_standby draws 1.78 nA.

## Half-unit check expected the wrong shift
The search checks first expected the half unit drawn at 0.7 and 0.3 of a unit
to move the code error at count 60 by 0.2 LSB, and measured 0.150 LSB. A
larger half unit also adds to the plate's total, which scales the count's
charge down, so the shift is 0.2 x (1 - 60.5 / 192.5) = 0.137 LSB. The check
now expects 0.137 LSB within two search steps.

## Placement check too tight for the half unit
The first placement module checked the plate totals to 1e-9 of a unit and
refused its own table at 192.499 units, because the half unit of side 1.44 um
is 0.4994 of a unit in the kit's area formula. The check is back at 0.01 of a
unit.

## Centroid check skipped unpaired units
The first centroid check dropped every unit that had no mirror partner before
it took a group's centroid, so an ABAB row and a row shifted by one pitch
passed. The centroid now covers the whole group, and only the terminating
unit, a lone single beside the grounded DAC units, is set apart as a single.

## Plates coupled through their straps
The first drawn array coupled the column and DAC plates by 46.4 fF (extracted
array), because each row's met4 strap ran 3.4 um from the next row's strap of
the other plate. Narrower straps only reached 38.4 fF in a scratch
extraction. A grounded met4 line between every two straps, tied through via3
to a met3 line that joins the ring's frame, cut it to 3.7 fF, and each plate
gained about 60 fF to vss.

## Floating substrate under the array
The extraction of the first drawn array left the plates' and routes'
substrate capacitance on a node named untied_substrate, which no port
reached, so every net coupled to every other through it. A p tap under the
left vss bus ties the substrate to vss.

## Budget shift test swapped a unit with its own group
With the drawn placement the groups run along rows, so the budget test that
moves one dac5 unit by one pitch swapped it with another dac5 unit and saw
no error. The test now swaps it with a grounded neighbour.

## Logic testbench did not compile under the older Icarus
The machine has Icarus 12 in /usr/bin beside Icarus 13 on the path. Icarus 12
refused the testbench's `return` from a task, and it has no `break` either.
The conversion task now leaves its loop by a flag, and the testbench and the
reset test give the same figures under both versions.

## Reset that never acted in a scratch testbench
A first logic testbench set `rst_n = 0` in its declaration, which gives no
falling edge, so the asynchronous reset never acted and the reset flop stayed
unknown until the first clock edge. The reset test now drives `rst_n` from
unknown to 0, which Icarus takes as a falling edge. The column benches get the
same edge, because d_cosim drives every input to 0 at the start.

## Clock tree undid the clock gate
The stock flow's clock tree synthesis balanced the ungated branch of clk (to
the clock gate and the comparator clock gate) against the gated branch with
seven clkbuf_16 delay buffers, which run at 10 MHz while the logic idles. The
logic drew 24.9 uW at 100 kS/s in the flow's gate-level workload.
`-delay_buffer_derate 0` did not stop them. With `-no_insertion_delay`,
clkbuf_2 and clkbuf_4 only, no dummy loads and a tree on gated_clk alone, the
logic draws 3.5 uW (sar_flow).

## Power workload counted a glitch as a conversion
The flow's power workload counted done at its rising edges and found 16
conversions for 8, because the zero-delay cells glitch done within one time
step. The workload counts done at the rising clock edge now.

## Synthesis mapped an isolation cell
The first Yosys run for the standby netlist mapped one gate to
lpflow_inputiso1p_1, a low-power isolation cell that the flow keeps out. The
lpflow and probe cells are now excluded in dfflibmap and abc.

## Standby deck run by hand gave code 121
Run outside signoff, without its ngspice start-up file (ngbehavior=hsa),
column_standby with the synthesised logic converted count 120 to 121, with
-3.0 mV at the comparator on the last trial. The behavioural logic gave 120
in the same hand run. Under signoff's settings the deck converts to 120 with
both plates back at ground. We did not find the cause, and such hand runs are
not used for any figure.

## Model staircase read the latch's power-up state
The model's threshold runs step the plate difference about the last turn by
0.5 mV a cycle. The first decision of a run follows the output latch's
power-up state and came out high in a staircase whose first step was 2 mV
below the turn, so the run seemed not to turn once. The first decision is
now left out.

## Model staircase too narrow for a faulty pair
The first threshold staircase spanned +-40 mV. With one pair device at 1 um
the threshold is near +56 mV, and the run failed for want of a turn instead
of giving a figure. The first staircase now spans +-200 mV in 10 mV steps
and the second +-10 mV about its turn in 0.5 mV steps. Near a turn the
faulty comparator's decisions also differ from their neighbours by history,
so the turn is placed by the number of low decisions.

## Model read the transfer weights before their write
The first agreement run gave codes 8 low and 7 high on alternate counts.
The model took each conversion's weights at its accepting edge, while the
sweep rewrites row 7 in cycle 0, 55 ns later. The model now takes the
weights one cycle after the accept and checks that they give the sweep's
counts.

## Model histogram refused a faulty column
The histograms first kept only codes within three of the count and failed the
model bench otherwise. Under the short_pair_device fault every code lies about
ten below its count, so the bench stopped with an error and the fault was not
caught by a figure (a clean-clone CI run). The histograms now keep every code
that occurs, and the fault is caught by model_offset.

## Array sheet beside the straps did not shield the tracks
The first grounded met2 sheet covered each channel from 0.14 um above one
row's capm to 0.14 um below the next, over the tracks, and the group weights
of the extracted array barely moved (a track at the bottom of a channel still
drew 0.5 fF toward its own strap). A two-line test in Magic showed why: its
fringe from a met4 edge to a met1 line is cut only by metal that lies under
the edge, and a sheet that starts just beside the edge leaves three quarters
of it. The sheet now fills the array under every strap between the units,
with a hole round each capm, and the weights lie within 0.024 units.

## Plate trim left floating
The first DAC plate trim was a met4 plate in the top channel that did not
reach the DAC trunk, which ended at its top row. LVS passed, because
floating metal is no device, and the simulation saw the trim in series
through its fringe, so the plates' gain moved by half the intended amount.
The trim now runs in from the trunk in the bottom channel, where the trunk
passes anyway, and the extracted netlist shows no unlabelled met4 net.

## Sheet over met1 tracks loaded vref
With met1 tracks under the sheet, the bottom nets held 1135 fF to ground
against 627 fF before the sheet, and column_power at tt read 1.007 uW (vref
0.433 uW), over the specification's 1.0 uW. The tracks now run in li, which
sits further below the sheet, each met1 stub stops at its own track, and the
sheet keeps 0.3 um from each capm. The bottom nets hold 772 fF and the
column draws 0.959 uW (vref 0.386 uW).

## Drawn sheet and the kit's rules
The sheet is wider than 3 um, so every met2 pad in its notches needs 0.28 um
of space (met2.3a in Magic, m2.3ab in KLayout), not 0.14. The first grounding
via2 sat outside the sheet's edge, the track positions fell off the 5 nm
grid, and the smaller hole round each half unit left a jog that Magic flagged
beside the next pad. The notches are 0.28 um round each pad, the vias sit
inside the sheet, the first track is rounded to 10 nm, and every unit has the
same hole.

## Centroid check lost the bottom nets
Once the stubs ran in li, the centroid check, which followed metal and vias
from met1 up, found every unit's bottom plate on a net of its own and called
the units singles. It now follows li and mcon as well.

## Code-sigma stretch still missed
The stretch asks for 0.5 LSB root mean square at count 60 over the 30
samples. Three tries are recorded, and the best is 0.512 LSB.
- The drawn array before the balance: mean -0.43 LSB, sigma 0.472 LSB, root
  mean square 0.64 LSB (the previous sign-off run).
- The balanced array: mean -0.16 LSB, sigma 0.495 LSB, root mean square
  0.512 LSB (0.262 LSB2), 17 of 30 samples at 60 (a clean-clone sign-off
  run). The nominal column sits at -0.0125 LSB, so the mean is the samples'
  own draw. The sheet's load on the top plates shrank the LSB at the plate
  from 5.78 to 5.60 mV, which is most of the rise in sigma.
- Two extractions tried to win the LSB back, and neither was simulated
  further. A sheet kept 0.6 um from each capm lowered the top plates' load
  by a few fF but let the group weights spread to 0.028 units and the level
  error to 0.089 LSB (estimate from the capacitances). A sheet opened under
  the middle of every strap left the top plates' load unchanged within
  1 fF and spread the weights to 0.026 units.

The rest of the error is the comparator's offset (2.58 mV sigma at 0.35 V
over 30 samples, comparator_offset on the schematic, against a 5.60 mV LSB).
The drawn comparator did not cut it: its offset sigma at 0.35 V is 3.39 mV
(comparator_trip, extracted cell), and the root mean square at count 60 is
0.699 LSB (0.489 LSB2) in the sign-off run with every drawn cell extracted.
Sizing runs on the schematic (ten candidates, 30 samples each) found no size
that reaches the 2.0 mV aim at 0.35 V within the energy row: 40 um2 a side
reached 1.81 mV at 0.810 pJ and 42 ns at sf_cold.

## Drawn comparator over its energy row
The energy a decision (comparator_energy at tt, extracted cell) is held
within 0.755 pJ, 0.730 on the schematic with its wire estimates. The drawn
cell is built as one half and its twin turned by 180 degrees, so the clock
inverters and the tail are split into halves. Each attempt below is a run
of comparator_energy at tt and comparator_latch at sf_cold on the extracted
cell.
- The first drawing, with the latch, resets and NOR gate in the middle of
  the pair's rows and the clock inverters at the row ends: 0.974 pJ,
  39.0 ns. Its wiring held 17 to 18 fF on each of dp, dn, lp and ln and
  11 fF on each half of clkb. Runs with one net's wire capacitance taken
  out of the extracted netlist put 0.094 pJ on clkb, 0.063 on lp and ln
  and 0.019 on dp and dn; with none at all it drew 0.771 pJ, and the split
  schematic without wires 0.783 against 0.705 before the split. Two W 0.5
  tail halves carry more than one W 1 (hvt at narrow width), and the energy
  rose with the tail's current (schematic runs: two W 0.42 halves 0.735,
  one W 1 0.716, two W 1 0.928 pJ).
- The clkb inverters beside the resets and tail halves of W 0.42: 0.876 pJ,
  but 41.8 ns and two wrong decisions at sf_cold.
- The clkb inverters beside the resets with W 0.5 tail halves: 0.932 pJ,
  39.0 ns.
- The latch pmos cut from W 8 L 1 to W 4 L 0.5 (sizing runs on the
  schematic: 0.054 pJ and 7 ns less, and L 0.5 keeps the offset at 0.02 V),
  tail halves of W 0.42 L 2, and the half's NOR gate taken as side B's,
  whose inputs lp and outp arrive from the turned half, so that ln and lp no
  longer climb to the gate tracks of both halves: 0.800 pJ, 29.8 ns.
- The core reordered so that the latch and the NOR gate both straddle the
  centre, the tailgate strips side by side, and the gaps between devices
  cut to 0.45 um in a well and 1.0 um across a well edge: 0.778 pJ,
  28.2 ns. The offset sigma at 0.02 V was then 1.07 LSB (next entry).
- One clkb for both halves and tail halves of L 2.5: 0.742 pJ, 33.6 ns.
  The row is met, and with the inputs' gate tracks moved away from the
  outputs (next entries but one) 0.739 pJ and 34.0 ns.

## Drawn comparator's offset from a clkb a side
With each half's clkb inverter driving only its own side's resets, the
offset sigma at 0.02 V over 30 samples was 1.07 LSB on the extracted cell
and 1.55 LSB (8.7 mV) on its schematic without wires, against 0.67 LSB for
the same schematic with one clock inverter (comparator_trip at tt). The two
inverters' mismatch releases dp and dn at different times, which the pair
reads as an input. Tail halves from W 0.42 to 0.6 um and L 1.5 gave 1.55 to
1.64 LSB, so the tail was not the cause. Both clkb inverters now drive one
net, joined by a vertical through the centre: 0.62 LSB on the schematic
without wires, and 0.726 LSB at 0.02 V and 0.624 LSB at 0.35 V on the
extracted cell with L 2.5 tail halves (0.708 and 0.605 LSB once the inputs'
tracks moved, next entry).

## Held comparator output beside the other side's input
With the drawn comparator in the column, model_level_agreement read
0.244 LSB against 0.1 in a clean-clone sign-off run: the transistors'
resolved levels sat 0.25 LSB high at counts 0, 32, 64 and 96 and within
0.01 LSB of the model elsewhere. The outp gate track ran in the slot beside
the inn track over about 10 um, so each input coupled 0.94 fF to the other
side's output and 0.06 fF to its own (signoff extract). The NOR latch holds
its output between decisions, and on the floating plates that coupling
gives a step of about 1.6 fC each way with the last decision. The gate
tracks now run clkb, outp, lp, clk, inn, inp from the row up; the couplings
are 0.10 and 0.06 fF, and column_transfer at tt resolves the sweep to
0.024 LSB INL.

## Magic's generator needed a box
In a fresh headless Magic session the first `magic::gencell` call failed
before the comparator's devices were drawn. The generator places the device
at the cursor box, and a new session has none. The drawing scripts now set a
`box` before each call.

## First comparator drawing failed DRC
KLayout and Magic found three kinds of error on the first drawing. The nwell
had notches below the row, where the generated devices' own wells reach past
the drawn well, so the well now extends 0.4 um below the row. Via1 and via2
had 0.075 and 0.05 um of enclosure on two adjacent sides against 0.085 um, so
tracks are 320 nm wide with 370 nm pads, 380 nm verticals and track ends
250 nm past the last via. A via1 stacked on a via2 at the rails was flagged
by Magic, so the via1 is offset and joined to the via2 in met2.

## First comparator drawing failed LVS
The inp track had no vertical down to the turned half's A units, so LVS found
the pair split in two nets. An X_INP vertical joins them.

## Trip bench lost its bisection bounds
The first comparator_trip deck kept its bisection bounds in vectors of the
transient's plot, which ngspice drops when the next analysis makes a new
plot, so every search after the first started from nothing. The bounds now
live in the `const` plot (`setplot const`) and each decision in a shell
variable.

## Logic clock gates cost more than the logic they gated
The conversion logic drew 3.51 uW at 100 kS/s (sar_flow). With the
registers that change once a conversion moved behind a second latch-based
clock gate (the kit's dlclkp) fed from the first, the flow gave 2.77 uW:
the first gate alone took 0.29 uW from the free-running clock, each gate
below it 0.05 to 0.21 uW, and the 13 flops that saw every cycle 0.05 uW
each. The gates are now OR gates of the clock and the inverted enable
(or2b), whose input toggles with the output held high cost almost nothing,
and every flop takes only the edges at which it may change: the state is
Gray-coded and each of its bits, each DAC bit, the code and sum, and the
inputs have their own gate. The flow gives 1.42 uW (sar_flow, routed). An OR
gate needs its enable to change only while the clock is high, so start must
change only then, which the benches now do.

## Second-level gates needed hold buffers
With the second clock gate hung off the first gate's output, the flops
behind it took their edge one gate later than the flops that feed them, and
the flow inserted 18 hold buffers on the step and DAC nets (-0.50 ns before
repair). Every flop now sits one gate below gated_clk. The code and sum
gate drives 18 flops and still lagged the single-flop DAC gates by enough to
need 4 hold buffers (-0.022 ns), so it is the kit's or2b_2.

## The 37 delay cells were port buffers
The routed netlist of the first logic held 37 sky130_fd_sc_hd__clkdlybuf4s15_1,
which we had taken for hold fixes. The flow's logs show no hold repair: global
placement buffers every port by default, with the kit's weakest buffer, and
that is the delay cell. The ports meet the column's interface cells a few
microns away, so the flow no longer buffers them (DONT_BUFFER_PORTS), which
saved 0.26 uW.

## Clock tree of three buffers on three sinks
CTS built a root buffer and two leaves on gated_clk even when it drove only
three gates, 0.16 to 0.23 uW at 100 kS/s. Every clock net of the logic
drives one gate or a few flops, so CTS now skips gated_clk (flow/cts.tcl)
and the routed nets are timed as placed.

## OpenROAD crashed in the flow's power report
With the state bits gated by their own next-state change, the flow's stage
reports crashed with signal 11 in sta::Power::findActivity, which follows
activity round the loop from a flop through its gate's enable. The flow's
stage reports are off (SKIP_REPORT_METRICS); the figures come from
flow/report.tcl with the workload's VCD, which annotates every pin.

## Comparator fired while rst_n cleared the state
In the logic bench, an rst_n asserted in the low half of cycle 9 made the
comparator fire twice in 1 069 conversions. The state bits are separate
flops now, and while they cleared one after another the state passed
through a deciding code with the clock low. comp_clk is now gated by rst_n
as well.

## Clean-clone run with all of /usr/bin first on PATH
A run of .ci/run with PATH=/usr/bin:$PATH, meant to put the system python3
first, failed every column deck: make rtl compiled the logic with the older
Icarus in /usr/bin (12.0), and ngspice's d_cosim, built against the Icarus
13 runtime, refused the file ("VVP input file 12.0 can not be run with run
time version 13.0"). The run with only a python3 link to /usr/bin/python3
first on PATH passed. The Makefile still takes the first iverilog on PATH
without checking its version.
