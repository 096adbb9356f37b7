# Timestep stops

The channel transient sometimes stops with a timestep too small where one time step spans a regenerative flip of the clocked logic (`doc/failures.md`). One channel run takes about 3,400 s of CPU for 273 decisions, so a rate of one stop in several thousand decisions cannot be measured on channel runs. `bench/stops.py` measures it on small decks that hold every block that flips each period, at the channel bench's tolerances and step marks, and counts the stops over a fixed set of seeded decks.

## Decks

Each deck runs the schematic netlists of the blocks below with the kit's corner libraries, as signoff's header sets them, and the channel bench's options (`method=gear` from the header, then `reltol=1e-3 vntol=1e-4 abstol=1e-9`), `.tran 5n` and `bench/step_marks.inc`. The XSPICE bridges make ngspice lower trtol to 1, as in the channel.

| Part | Netlist | Drive and load |
|---|---|---|
| supply | | ramp from 0 to vdd in the first 1 us, as in the channel bench |
| references | `sg13g2_inv_4` | the channel bench's pulse sources, 40 fF of wire each |
| clock block | `circuit/clocks.spice` | 8 fF on clk_cmp, the controller's `sg13g2_buf_1` on clk_ctl |
| comparator | `circuit/comparator.spice` | the integrator's outputs as inputs, 8 fF each, 5 fF and the controller's `sg13g2_buf_1` on comp |
| controller | adc_bridge, d_dff, dac_bridge | sel, chop and hold registered on the controller clock, driven through `sg13g2_inv_2` from inverting bridges with 1 ns edges, as in the channel bench |
| demodulator | `circuit/demod.spice` | every switch terminal through 10 kOhm (100 kOhm on the cascode gates and booster outputs) to a source at the channel's operating point, with 0.2 pF to ground (1 pF on the cascode gates, none on the booster outputs) |
| integrator | `circuit/integrator.spice` | its own capacitors on the comparator's inputs, int_rst low, oa and ob driven through 2 kOhm, with the OTA's 0.7 pF cap_cmim each |

The demodulator's terminals sit at fractions of vdd taken from the operating point of the schematic bias and core at the four corners: 0.265 on fa and fb, 0.268 on sa and sb, 0.46 on the cascode gates and the boosters, 0.795 on pa and pb and 0.792 on qa and qb. Every corner lies within 0.02 of vdd of these, except the cascode gates (0.43 to 0.53).

### Inputs

Before each decision the drive sources step, 975 ns into the previous period, to vdd/2 plus and minus half of a seeded target, and the integrator settles onto it through its swap switches by the next comparator clock. The target's magnitude is log-uniform from 1/1000 of the span to the span (3 uV to 3 mV by default), and its sign is random. The drive's sign follows the chop, so the comparator sees the target in either swap state. The first period, which carries the supply ramp, has a target of +5 mV.

sel takes the comparator's last decision, as the controller's does. The chop toggles with a probability of 1/8 a period, and a hold of one period, which toggles the chop with it as at mid-conversion, comes with a probability of 1/16. The references' edges therefore switch the demodulator's drivers in every period, and the controller clock changes sel in about half of the periods and the chopper and the swap in about one period in six.

In a check run at tt (seed set 1, deck tt_000, first 12 periods, schematic) the comparator's differential input at 915 ns lay within 6 uV of each target outside the hold period and kept the previous period's value in it, and every decision had the sign of its input, down to 5 uV. The comparator clock rose 920.5 ns and the controller clock 938.1 ns into each period, and the chop and the swap changed 3 to 4 ns after the controller clock.

### Counting

After the transient the deck counts the rises of clk_cmp through vdd/2 on the points that it accepted and prints that count and the time of its last point. A decision is one comparator clock after the supply ramp. A deck has finished when it reached its end with every planned decision. It has stopped when ngspice reports a timestep too small at its last point and the count agrees with that time within the comparator clock's window (910 to 930 ns). Anything else, such as a crash, a missing or garbled count, or a count that disagrees with the time, fails the deck, and `make stops` exits non-zero.

A stop is placed by its time within the period:

| Window (ns into the period) | Event |
|---|---|
| 320 to 340 | first reference's rise |
| 410 to 425 | second reference's rise |
| 910 to 930 | comparator clock |
| 930 to 965 | controller clock |
| elsewhere | other |

## The set

The set is 50 decks a corner at the four corners (tt, ss_hot, ss_cold, ff_cold), 100 decisions each, 20,000 decisions in all. Deck N of a corner draws its sequence from the seed `SET/CORNER/N`, so a deck is the same in every run of the same seed set.

    make stops JOBS=3

prints one line a deck with the decisions it reached, where it stopped or that it finished, and its CPU seconds, then the totals. It writes each deck's folder and `stops.csv` under `build/stops`. `STOPS_ARGS` passes options to the script:

| Option | Default | Use |
|---|---|---|
| `--options` | `reltol=1e-3 vntol=1e-4 abstol=1e-9` | the `.options` line that follows the header |
| `--marks` | `bench/step_marks.inc` | another marks file, or `none` |
| `--clocks`, `--comparator` | `circuit/clocks.spice`, `circuit/comparator.spice` | another netlist of either block |
| `--seed` | 1 | a fresh seed set |
| `--corners` | all four | a subset |
| `--decks`, `--first` | 50, 0 | part of the set, for example decks 12 to 19 |
| `--periods`, `--span` | 100, 3 mV | the deck's length and the largest input |

## Cost

A deck takes about 5 s of CPU a decision, against about 12.5 s a decision in a channel run. The 5 ns step limit of `.tran 5n` sets about 200 time points a period, the edges and the marks about 350 more, and the evaluation of the PSP devices takes about nine tenths of the CPU time, so the cost grows with the number of devices. Runs of 8 periods at tt, four of them sharing the machine, took per period:

| Deck | CPU a period |
|---|---|
| references, clock block, comparator, the controller's cells and bridges | 1.6 s |
| the same with the integrator | 2.6 s |
| the same with the demodulator | 4.0 s |
| the same with both (the stop-rate deck) | 5.0 s |

The whole set therefore takes about 100,000 s of CPU, about 9 hours on three cores.

## Runs

The runs below used the decks of this script on the schematic netlists of commit 134b46e, with the machine's eight cores fully loaded by these and other runs. Decks of a run share its seed set 1, so deck tt_000 has the same inputs in every row.

Today's bench (the defaults) ran the first decks of each corner of seed set 1:

| Corner | Decks | Decisions | Stops | CPU | CPU a decision |
|---|---|---|---|---|---|
| tt | 14 (decks 0 to 13) | 1,400 | 0 | 7,327 s | 5.23 s |
| ss_hot | 14 (decks 0 to 13) | 1,400 | 0 | 6,903 s | 4.93 s |
| ss_cold | 14 (decks 0 to 13) | 1,400 | 0 | 7,178 s | 5.13 s |
| ff_cold | 14 (decks 0 to 13) | 1,400 | 0 | 7,507 s | 5.36 s |
| all | 56 | 5,600 | 0 | 28,916 s | 5.16 s |

No deck stopped, so there is no stop to place in the period. With no stop in 5,600 decisions the rate lies below one in 1,900 at 95 % confidence. At the channel's rate of about one stop in 6,000 decisions the whole set would expect about three stops, so ten stops would take about 60,000 decisions and 300,000 s of CPU. The rest of the set and a second seed set were not run.

To find a setting that stops these decks at all, other settings ran at tt from deck tt_000 on:

| Change from today's bench | Decisions | Stops | CPU |
|---|---|---|---|
| no marks | 300 | 0 | 1,590 s |
| no marks, reltol = 1e-2 | 200 | 0 | 658 s |
| itl4 = 4 (Newton iterations a time point) | 100 | 0 | 564 s |
| no marks, ngspice's own floors (vntol = 1 uV, abstol = 1 pA) | 100 | 0 | 574 s |
| the same with inputs from 30 nV to 30 uV (`--span 3e-5`) | 100 | 0 | 568 s |

The clock-and-comparator deck of the former `make stops`, at tt with its 3.14 kHz, 2 mV input, 1 pF on each comparator input and no marks, stopped at 111.918 us on its 111th comparator clock, as it had before. `tests/cases/stops/stopped.log` is its log, run with the stop-rate deck's count lines and cut short of the operating point's table. The stop-rate deck at tt finished 700 decisions without marks under the settings above. The two differ in the comparator's input load (1 pF through 1 kOhm against the integrator's 2 x 5 pF and 4 pF a side), in the demodulator, the integrator and the bridges, and in the start (vdd at its full value against the supply ramp). Which of these keeps the stop-rate decks from stopping was not run. The instrument is not ready, because the set has not stopped ten times.
