# Timestep stops

The channel transient sometimes stops with a timestep too small, about once in 6,000 comparator decisions over the channel runs with gear and a 5 ns cap, and twice in about 5,000 decisions with the trapezoidal rule and a 10 ns cap (section Stops in channel runs). A stop always starts where one time step spans a regenerative flip of the clocked logic: the clock block's ramp crossing its inverter, the comparator's StrongARM and set-reset latch, and the logic that follows the controller clock.

## How a run stops

The mechanism was traced in a build of ngspice 45 made outside the project from the release commit with the installed binary's options, which stops the recorded decks at the same time points as the installed binary (the 3.1416 kHz, 2 mV clock-and-comparator deck at tt without marks, and two decks at ss_cold).

1. A Newton attempt spans the flip. In the traced stop a 2 ns step carried the clock block's inverter, its NAND and driver, the comparator's decision and its latch at once.
2. Nothing limits the node voltages inside the kit's PSP103 devices, so the iterates ran away: -8.8 V on the clock driver's input after six iterations, tens of volts on the comparator's nodes, 2.7e4 V on a latch node, and then device currents of 1e93 A and more. From the 44th iteration on, 163 of 231 unknowns were NaN.
3. After the 101st iteration ngspice rejects the step, cuts it by 8 and retries from the last iterate, because every device, built-in or OSDI, starts an attempt from `CKTrhsOld`. With a NaN iterate all twelve retries failed down to the minimum step, and the run stopped. The node in ngspice's message is only the last one that its convergence test named, often the first node of the matrix (`ref0` or `ibias`).

Newton failures that end with a finite iterate are common and harmless: in the same decks the retry from such an iterate converged at the first try, 378 times in the seven decks at ss_cold. Only a runaway to NaN stops a run. In the traced build, restarting a retry from the last accepted solution whenever the failed iterate holds NaN let every deck that the installed binary stops finish, and so did limiting each Newton update to 0.5 V. Neither is available in the installed ngspice, so the bench cannot remove the cause. It can only make a step across a flip rarer, and recover from a stop.

## What the channel bench does

- The step marks of `bench/step_marks.inc` bound the step to about 0.4 ns at the first reference's rise (326 to 330 ns) and around the comparator clock at every corner (916 to 927 ns).
- A channel deck that stops is repeated once with every mark moved by 0.3 ns, at the same tolerances, and the bench prints `channel_reruns`. A stop of the repeat fails the run. A repeat doubles that run's CPU.

## Stops in channel runs

Channel runs on the hold-capacitor core with the trapezoidal rule and a 10 ns cap (commits 504d58b to 60ef6f5):

| Run | Channel runs | Stops | Where (into the period) | Repeat |
|---|---|---|---|---|
| eight span points at tt, `signoff sim` on 504d58b | 8 | 0 | | |
| residual point at tt with its block runs, 504d58b | 1 | 0 | | |
| CI of 991cfed | 11 | 2 corner residual runs, ss_hot among them | not kept | none: the bench read ngspice's exit status of 1 before the stop (`doc/failures.md`) |
| residual points of ss_hot, ss_cold and ff_cold, `signoff sim` on 60ef6f5 | 3 | 2 | ss_hot at 258.925 us (925 ns, comparator clock); ss_cold at 233.936 us (936 ns, controller clock) | both finished |
| CI of 60ef6f5 | 11 | 2, the same decks at the same times | as above | both finished |

The stops repeat exactly in the same deck, so the four stops of 60ef6f5 are two stops seen twice: 2 in the 19 distinct channel decks above (about 5,000 decisions), both at the ss corners, none in the 17 decks at tt and ff_cold. The CI of 991cfed ran the same decks as that of 60ef6f5. The stop rate at the ss corners has not been measured apart from these decks. A deck that ends with an error prints ngspice's transient counts twice over (the stopped ss_hot deck printed 1,079,166 transient iterations against 539,593 in all), so the counts of a stopped deck are read from its total; the bench prints the counts of the repeat.

## Remedies tried

| Change | Judged on | Result |
|---|---|---|
| 10 fF on each node of the comparator's latch | clock-and-comparator decks, tt, no marks | the 2.2 kHz deck stopped at 128.92 us |
| MIM gate loads in the clock block | the same | two of the first five decks stopped |
| RC delay of rppd into MIM in the clock block | the same | 2.24 times delay spread, two of four decks stopped |
| `cshunt`, `rshunt`, `gmin`, KLU, `pivrel`, trapezoidal rule | channel and small decks | each moved the stops elsewhere |
| the kit's antenna diodes (dantenna to vss, dpantenna to vdd) on 24 nodes of the clock block and comparator, whose built-in junction limiting could bound the iterates | 2.2 kHz deck at tt, no marks | the transient stalled at the first reference's edge (326.7 ns after 20 min of CPU) |

The first three and the options are older records (`doc/failures.md`). The diodes were tried after the trace showed that the built-in devices' limiting is the one thing that would bound the runaway.

## Decks

Each deck runs the schematic netlists of the blocks below with the kit's corner libraries, as signoff's header sets them, and the channel bench's options (`method=trap reltol=1e-3 vntol=1e-4 abstol=1e-9` after the header's `method=gear`), `.tran 5n` with a 10 ns step cap, and `bench/step_marks.inc`. The XSPICE bridges make ngspice lower trtol to 1, as in the channel. The runs recorded below were made before the channel bench moved to the trapezoidal rule, with gear and the 5 ns cap.

| Part | Netlist | Drive and load |
|---|---|---|
| supply | | ramp from 0 to vdd in the first 1 us, as in the channel bench |
| references | `sg13g2_inv_4` | the channel bench's pulse sources, 40 fF of wire each |
| clock block | `circuit/clocks.spice` | 8 fF on clk_cmp, the controller's `sg13g2_buf_1` on clk_ctl |
| comparator | `circuit/comparator.spice` | the integrator's outputs as inputs, 8 fF each, 5 fF and the controller's `sg13g2_buf_1` on comp |
| controller | adc_bridge, d_dff, dac_bridge | sel, chop and hold registered on the controller clock, driven through `sg13g2_inv_2` from inverting bridges with 1 ns edges, as in the channel bench |
| demodulator | `circuit/demod.spice` | every switch terminal through 10 kOhm (100 kOhm on the cascode gates and booster outputs) to a source at the channel's operating point, with 0.2 pF to ground (1 pF on the cascode gates, none on the booster outputs) |
| integrator | `circuit/integrator.spice` | its own capacitors on the comparator's inputs, int_rst low, oa and ob driven through 2 kOhm, its hold capacitors parked on a vcm_out source at vdd/2 |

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
| `--options` | `method=trap reltol=1e-3 vntol=1e-4 abstol=1e-9` | the `.options` line that follows the header |
| `--marks` | `bench/step_marks.inc` | another marks file, or `none` |
| `--clocks`, `--comparator` | `circuit/clocks.spice`, `circuit/comparator.spice` | another netlist of either block |
| `--seed` | 1 | a fresh seed set |
| `--corners` | all four | a subset |
| `--decks`, `--first` | 50, 0 | part of the set, for example decks 12 to 19 |
| `--periods`, `--span` | 100, 3 mV | the deck's length and the largest input |

## Cost

With gear and the 5 ns cap a deck took about 5 s of CPU a decision, against about 12.5 s a decision in a channel run. The 5 ns step limit set about 200 time points a period, the edges and the marks about 350 more, and the evaluation of the PSP devices takes about nine tenths of the CPU time, so the cost grows with the number of devices. Runs of 8 periods at tt, four of them sharing the machine, took per period:

| Deck | CPU a period |
|---|---|
| references, clock block, comparator, the controller's cells and bridges | 1.6 s |
| the same with the integrator | 2.6 s |
| the same with the demodulator | 4.0 s |
| the same with both (the stop-rate deck) | 5.0 s |

These CPU figures were taken on the machine loaded by these runs and others, where the channel decks of the same days took about 5.2 ms of CPU a Newton iteration. In the CI run of 60ef6f5 the channel decks took about 1.9 ms an iteration (`doc/runs.md`), so the decks would likely cost less there; they were not run under CI's load.

The whole set therefore takes about 100,000 s of CPU, about 9 hours on three cores.

## Runs

The runs below used the decks of this script on the schematic netlists of commit 134b46e (0.7 pF on the OTA outputs, gear with a 5 ns cap), with the machine's eight cores fully loaded by these and other runs. Decks of a run share its seed set 1, so deck tt_000 has the same inputs in every row.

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
| itl4 = 4, which ngspice raises to 100, so it changes nothing | 100 | 0 | 564 s |
| no marks, ngspice's own floors (vntol = 1 uV, abstol = 1 pA) | 100 | 0 | 574 s |
| the same with inputs from 30 nV to 30 uV (`--span 3e-5`) | 100 | 0 | 568 s |

The clock-and-comparator deck of the former `make stops`, at tt with its 3.14 kHz, 2 mV input, 1 pF on each comparator input and no marks, stopped at 111.918 us on its 111th comparator clock, as it had before. `tests/cases/stops/stopped.log` is its log, run with the stop-rate deck's count lines and cut short of the operating point's table. The stop-rate deck at tt finished 700 decisions without marks under the settings above. The two differ in the comparator's input load (1 pF through 1 kOhm against the integrator's 2 x 5 pF and 4 pF a side), in the demodulator, the integrator and the bridges, and in the start (vdd at its full value against the supply ramp). Which of these keeps the stop-rate decks from stopping was not run. The instrument is not ready, because the set has not stopped ten times.

### With the preamplified comparator

The same decks (seed set 1, decks 0 to 13 of each corner, 100 decisions a deck) ran again on commit e8891d4, whose comparator puts a static preamplifier in front of the StrongARM latch (`circuit/comparator.spice`, 32 transistors against 25). They used the script's defaults of that commit, which are the channel bench's trapezoidal rule, a 10 ns cap and the step marks, and the hold-capacitor integrator, so they differ from the runs above in more than the comparator. Four to seven other ngspice runs shared the machine's eight cores. The command was `make stops JOBS=3 STOPS_ARGS="--decks 14 --out /tmp/cmp/stops"`.

| Corner | Decks | Decisions | Stops | CPU | CPU a decision |
|---|---|---|---|---|---|
| tt | 14 (decks 0 to 13) | 1,400 | 0 | 2,675 s | 1.91 s |
| ss_hot | 14 (decks 0 to 13) | 1,400 | 0 | 2,451 s | 1.75 s |
| ss_cold | 14 (decks 0 to 13) | 1,372 | 1 | 2,533 s | 1.85 s |
| ff_cold | 14 (decks 0 to 13) | 1,400 | 0 | 2,798 s | 2.00 s |
| all | 56 | 5,572 | 1 | 10,456 s | 1.88 s |

| Deck | Decisions | Stop | Window |
|---|---|---|---|
| ss_cold_013 | 72 | 72.9372 us, 937.2 ns into the period | controller clock |

The deck ss_cold_013 was run again with ngspice alone and the clock block's and the comparator's nodes saved, and it stopped at the same time. Its 72nd decision came in a hold period with a balanced input, and the latch had decided by about 924.8 ns and settled by 927 ns. The last accepted point lay at 937.19 ns, 5.1 ns after the one before, where the clock block's ramp_ctl stood at 0.707 V and fell by about 27 mV/ns towards its inverter's threshold near vdd/2, behind which the controller clock, its buffer, the bridges and the registers switch. The step that failed therefore started with the comparator at rest and was heading into the controller clock's flip, beyond the step marks, which end at 927 ns. This is the stop of the controller clock's window that the channel runs have shown before (`doc/failures.md`).

With the comparator of commit b77bb12 (the StrongARM alone) the same deck ss_cold_013 finished its 100 decisions, and deck tt_013 took 43,978 time points and 175.6 s of CPU, against 44,124 points and 174.8 s with the preamplifier (`python3 bench/stops.py --jobs 2 --corners tt,ss_cold --first 13 --decks 1 --comparator FILE`). On that deck the preamplifier's seven devices added 0.3 % of time points and no CPU that the machine's load could resolve.

One stop in 5,572 decisions puts the rate between about one in 220,000 and one in 1,000 at 95 % confidence, which agrees with the channel's one in about 6,000 but cannot tell the two comparators apart. At about 1.9 s of CPU a decision the whole set of 20,000 decisions would take about 38,000 s, about 3.5 hours on three cores.
