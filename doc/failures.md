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
total has a minimum (0.41 LSB near 87 um2). The search now finds the first
crossing on a grid and bisects it.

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
