# Whole-filter runs over the CI budget

The first whole-filter run at tt, with about 3,800 MOSFETs, spent 10 minutes expanding the kit's binned device models and 16 minutes per simulated microsecond at reltol = 1e-4 and a 0.5 ns maximum step. A run of 3.5 us would have taken over an hour, and CI holds 21 such runs.

Two causes were found by timing shorter runs. ngspice's model expansion grows faster than linearly with the number of MOSFET instances (0.25 s for 250 instances, 33 s for 2,000, 125 s for 3,000), because every instance of a kit MOSFET carries its own copy of 48 binned models. And every phase edge forces short time steps, so the run costs about 30,000 Newton iterations per simulated microsecond, a quarter of its time points rejected.

The fixes, in order of their effect:

- The switch driver went from 16 to 6 MOSFETs, and the recursion's switch groups share their drivers (see the switch notes). The filter now holds about 2,700 MOSFETs.
- Whole-filter decks run at reltol = 1e-3 with a 2 ns maximum step, which took a 0.4 us run at tt from 135 s to 110 s of transient time, and from 337 s to 274 s per microsecond.
- The filter bench records ten output samples (one period of the 1 MHz tone).
- The alias bench places five tones on distinct 0.5 MHz alias bins in a 2 us record (12.5, 8.0, 11.5, 9.0 and 10.5 MHz), and runs 7.5 MHz alone in a 0.8 us record beside it, in place of eight tones on 0.25 MHz bins in 4 us. A run takes about 1.5 GB of memory once running and 2.1 GB while ngspice expands the models, so CI runs signoff with six benches at a time.
- The trim confirmed at the picked code only, so a corner took three runs in two steps (replaced in the third pass below).

The trim measurement at reltol = 1e-3 departs from the 1e-4 that the trim was budgeted at. The criterion moves by about 0.02 dB per code, so the reltol can move the picked code by one step, which keeps the trimmed flatness far inside its 0.6 dB limit. A trim run at 1e-4 has not been made.

## Second pass: one thread a run, KLU and shorter starts

The first clean-clone CI run took 81 minutes. The whole-filter decks had left ngspice's `num_threads` at its default of two, so nine runs at a time competed for eight cores with eighteen threads. Timing a 150 ns stretch of the tt deck on one core gave these transient times (model expansion 130 to 135 s in every case):

| Solver | Threads | Transient time for 150 ns |
|---|---|---|
| default | 2 | 38.2 s |
| KLU | 2 | 24.9 s |
| default | 1 | 42.2 s |
| KLU | 1 | 35.6 s |

The whole-filter decks now run with `num_threads=1` and `klu` (KLU is not used for `.noise`, which it breaks). The time from reset release to the first measured sample is 1.0 us for every whole-filter bench. A first try gave the alias bench 0.5 us, reasoning that its outputs are 40 dB smaller, but the numerator starts sampling only at reset release, so each tone's start passes through the recursion at full size: the 7.5 MHz tone alone read -38.3 dB at tt, against -69.2 dB with 1.3 us.

With these, the second clean-clone CI run (trim still on codes 0 and 7 and a confirming run) took 56.5 minutes (382 CPU-minutes): its trim runs took 26 to 31 minutes each with nine to twelve runs sharing the eight cores, and the confirming runs came after them. CI now runs seven benches at a time, with the trim first.

## Third pass: the trim steps along the model's slope

The trim criterion moves steadily with the code, and its mean slope is known from the ideal response of the committed counts (0.0197 dB a code; the transistor runs gave 0.0185 to 0.0214). The search now runs one code at a time and steps to the code where that slope puts the zero crossing; once two runs straddle zero it interpolates between them; it stops at the first code it would run again, and fails past three runs. The criterion is not quite straight, though: the second CI run read -0.062, +0.023 and +0.086 dB at codes 0, 3 and 7 at tt, about 0.028 dB a code below code 3 and 0.016 above it, so the straddling runs, not the model slope, set the pick. The search starts at code 2, nearest the crossings that codes 0 and 7 gave at the three corners (1.85 to 3.25).

The third clean-clone CI run with this search took 43.4 minutes (270 CPU-minutes): the trim ran code 2 alone at tt (-0.002 dB) and at ss_cold (-0.009 dB), and codes 2 and 1 at ff_hot (+0.020 and -0.005 dB, crossing interpolated at code 1.21). Its last trim run set the end of the whole run.

A later clean-clone CI run of the same benches, on a machine doing nothing else, took 28.8 minutes and gave the same figures to the last printed digit. The cause of the difference from the 43 minutes above was not measured.

## Fourth pass: one alias run, a predicted trim start and a settle-in per figure

The alias record described here was later cut to 12 samples (fifth pass).

The alias bench now puts four tones (7.5, 8.33, 9.72 and 12.22 MHz) on the peaks of the ideal stopband response in one 36-sample record, where it ran 20 and 8 samples in two runs. The trim starts at the code nearest the ideal criterion's zero crossing (code 1, crossing at 1.35), and each figure starts its record when the ideal filter's start transient has fallen under the figure's resolution, two periods of circuit delay added: 0.9 us for the filter, 0.9 to 1.1 us for the trim (by code) and 1.0 us for alias. Every whole-filter run now ends one period after its record, where it ended two periods after.

The one whole-filter run made with these changes, `signoff sim signoff/decim.toml alias --corner tt` on the schematic, took 25.9 CPU-minutes for 5.0 us of simulated time. With the 2.2 minutes of model expansion measured in the second pass, that is 4.7 CPU-minutes per simulated microsecond. The table applies that rate to each run's length. It is an estimate at tt, and CI's corners and its seven parallel benches ran about 1.2 times slower than this basis in the 267 CPU-minute run.

| Run | Simulated time before | CPU-minutes before | Simulated time now | CPU-minutes now |
|---|---|---|---|---|
| filter | 2.4 us | 13.6 | 2.2 us | 12.6 |
| trim, per code run | 3.4 us | 18.3 | 3.2 to 3.4 us | 17.3 to 18.3 |
| alias | 3.4 us and 2.2 us | 30.9 | 4.9 us | 25.4 |

A corner with one trim run now costs about 56 CPU-minutes at tt, against 62 before, and each further trim run adds about 18. The 36-sample alias record is the largest single item, because 7.5 MHz and 8.33 MHz only share the bins of a record whose length is a multiple of 12. The `settle` deck runs 2.31 us where it ran 2.0 us, which adds about 0.4 CPU-minutes to each of its six runs.

The estimate does not bring a whole CI run under 200 CPU-minutes. Scaled from the 267 CPU-minute run, the cuts above save about 25 CPU-minutes with the same four trim runs. The trim's run count now depends on how far the transistors' crossing lies from the ideal one. The last CI run crossed at codes 2.1 (tt), 2.4 (ss_cold) and 1.2 (ff_hot); started at code 1 the search would take three, three and one runs, seven in all, against four from code 2, and the whole run would come to about 305 CPU-minutes. Where the transistors cross within half a code of the ideal response, one run a corner does, and the whole run comes to about 220 CPU-minutes.

## Fifth pass: a 12-sample alias record and a measured trim start

The alias bench now reads one 12-sample record, the shortest in which 7.5 MHz and 8.33 MHz fall on bins of their own, and each record starts four periods after the ideal filter's start transient has fallen under the figure's resolution (1.1 us after reset release for the filter and the trim, 1.3 us for alias at code 2). The whole-filter runs then simulate 2.4 us (filter), 2.8 us (alias) and 3.5 us (each trim code).

The first clean-clone CI run with the drawn recursion section and bias cell (commit 9eb57ad) took 46.8 minutes of wall time and 263 CPU-minutes (15,734 s user and 69 s sys from `/usr/bin/time -v bash .ci/run`, with an empty HOME), while a crossing run of the filter shared the machine for its first 27 minutes. The trim started at code 1, the ideal crossing, and each corner needed a second run at code 3, because the transistors crossed at codes 2.71, 2.75 and 2.94. Its twelve whole-filter runs took 220 minutes of the 263: six trim runs of 19.5 to 22.2 minutes, three filter runs of 14.2 to 15.4 minutes and three alias runs of 15.5 to 17.8 minutes, each on one thread.

The trim search now starts at the ideal crossing moved up by 1.5 codes, the shift that those runs show (`trim::start_code`), which picks code 3 at every corner in one run. The search still steps and interpolates as before when the crossing lies elsewhere. The clean-clone CI run with this start (commit 6f22a47), on an otherwise idle machine, took 37.2 minutes of wall time and 213 CPU-minutes (12,744 s user and 59 s sys), with the same figures to the last digit. Its nine whole-filter runs took 166 minutes: three trim runs of 21.0 to 23.7 minutes, three filter runs of 14.9 to 15.4 minutes and three alias runs of 16.7 to 18.3 minutes. The twenty `settle` runs (six corners and eight mismatch samples in `signoff/decim.toml`, six corners in `signoff/recursion.toml`) took about 40 minutes, and every other bench under 4 minutes together.

The run is 13 CPU-minutes over the 200 CPU-minutes that a 2-core machine allows. Two cuts were tried on one `settle` run at tt, 85 C and not taken. A 1 ns maximum time step cut its CPU time from 84 s to 51 s but read the 0.4 V step 0.75 ns fast (32.61 against 33.36 ns), and a 0.4 ns step saved 20 % but still read 0.12 ns fast, because the measurement finds the last crossing of the 0.1 % band between stored points. A cut that keeps the figures has not been found yet. The candidates are a settling measurement that interpolates the crossing so that the deck can take longer steps outside the steps, and fewer instances for ngspice to expand in the whole-filter runs, whose model expansion costs about 2.2 minutes each.

## Sixth pass: fewer benches at a time, runs that end with their record, and longer settling steps

Three changes bring a whole CI run under the 200 CPU-minutes.

**Fewer benches at a time.** Whole-filter runs slow each other down. The likely cause is memory traffic: a whole-filter process holds about 1.8 GB, most of it copies of the kit's binned models for each of the filter's 2,341 MOSFET instances, and each Newton iteration evaluates every instance; the cause was not measured further. The tt trim run at code 3, alone on the 8-core machine with signoff's own start-up file, took 872 s of CPU time; four copies of it started together took 1,032 to 1,051 s each; in the CI run at commit 6f22a47, among seven benches, it took 1,358 s (for 0.1 us more of simulated time). The `settle` run at tt, 85 C took 88 s alone and 148 s in that CI run. `.ci/run` now runs signoff with four benches at a time, or with as many as the machine has cores where it has fewer than four.

**Each whole-filter run ends with its record.** The free-running sequencer lets clk_adc fall 44 ns into each output period after the settle-in, so the last sample of a record is read 46 ns before the end of the record's last period. The runs now stop there, one period earlier than before: 2.3 us for `filter`, 2.7 us for `alias` and 3.3 us for each trim code. The tt trim run stopped at 3.3 us gave the same held samples as the run to 3.4 us, to the last printed digit (-0.22180 dB at 0.5 MHz and -0.21447 dB at 2.5 MHz). The supply currents are averaged over the record's whole periods, 20 periods where they were 21.

**Longer settling steps, with the band's exit interpolated.** `settle::time` now interpolates the last exit from the 0.1 % band between the last point outside it and the next point, where it took the last point outside. With steps of at most 0.2 ns the old reading was early by up to a step: at ss_cold, 85 C the 0.4 V step read 40.496 ns and reads 40.624 ns interpolated. With the interpolation, the deck's steps of at most 0.5 ns read 0.026 ns less than steps of at most 0.2 ns at tt, 85 C (33.334 against 33.360 ns) and 0.015 ns less at ss_cold, 85 C (40.609 against 40.624 ns), at 68 % and 85 % of the CPU time. A 1 ns step read 0.077 ns less at tt, 85 C and was not taken. The tcltest `settle-coarse-points` reads a 2 ns exponential from points 1 ns apart at most 0.06 ns late, where the last point outside the band lies 0.72 ns early.

Fewer MOSFET instances would cut both the memory traffic and the 90 s that ngspice spends expanding and parsing the 449,281-line flattened deck of each whole-filter run (measured with `.option acct` on a 0.5 us stretch at tt). The numerator holds 1,848 of the 2,341 instances, 56 in each of its 33 capacitor copies. That is a design change of the numerator and was not made for run time.

The clean-clone CI run with these changes (commit 03390e5, `/usr/bin/time -v bash .ci/run` with an empty HOME, on the otherwise idle 8-core machine) took 43.0 minutes of wall time and 157.5 CPU-minutes (9,402 s user and 49 s sys), against 37.2 minutes and 213 CPU-minutes at commit 6f22a47. Its nine whole-filter runs took 130 CPU-minutes: three trim runs of 15.8 to 18.1 minutes (code 3 at every corner, in one run each), three filter runs of 12.2 to 13.1 minutes and three alias runs of 12.5 to 13.9 minutes. The twenty `settle` runs took 21.4 minutes. Every figure except the settling times is the same as at 6f22a47 to its printed digit, power included. The settling times read 0.0 to 0.2 ns longer than at 6f22a47, from the interpolated exit: 23.2 to 40.6 ns over the corners, the worst at ss_cold, 85 C, and 28.8 to 31.6 ns over the mismatch samples. The wall time went up by 6 minutes, because nine whole-filter runs of 12 to 18 minutes share four slots.

A second clean-clone CI run, at commit fb42bbf (the crossing interpolation moved into one procedure, with the same samples and settling figures), took 41.7 minutes of wall time and 151.2 CPU-minutes (9,026 s user and 46 s sys). Its figures match those of 03390e5 to the README's and datasheet's printed digits; the worst alias at ss_cold read -38.298 dB against -38.295 dB.

## Seventh pass: the model, the flow and the phase generator at transistor level

The model bench, the flow and the transistor-level phase generator came in together. The phase generator at first roughly doubled each whole-filter run (the design note "Phase generator at transistor level"). With its fingers merged and the whole-filter decks at a charge tolerance of 1e-13 C, the tt filter run took 14.1 CPU-minutes alone.

The first clean-clone CI run with all three (commit afc240c) passed both configurations in 54.6 minutes of wall time but took 202.0 CPU-minutes (12,035 s user and 85 s sys). Its trim search at tt read +0.0109 dB at code 3, and the ideal slope of 0.0197 dB a code put the crossing at 2.45, so it ran code 2 as well (-0.0139 dB), interpolated the crossing at 2.56 and kept code 3: a fourth trim run of about 17 minutes that changed nothing. Between codes 2 and 3 the transistors' criterion rises by 0.0248 dB a code, and the ideal one by 0.021, so the search now steps along the measured 0.0248.

The clean-clone CI run at commit e7c80fd (`/usr/bin/time -v bash .ci/run` with an empty HOME, on the otherwise idle 8-core machine) took 44.1 minutes of wall time and 161.6 CPU-minutes (9,624 s user and 73 s sys). The trim took one run a corner (crossings predicted at 2.56, 2.76 and 3.07). The wall times of its runs, each on one thread with four benches at a time: three trim runs 49.8 minutes in all (17.4 at most), three filter runs with their model block runs 38.5 minutes, three alias runs 37.4 minutes, fourteen `settle` runs 13.4 minutes, and the eleven model bench runs 5.3 minutes of ngspice block runs plus their Icarus runs. The flow takes about 3 CPU-minutes of the build. Every figure is the same as in the run at afc240c to the printed digit.

## Eighth pass: a full-scale filter run with its THD

The filter bench now runs at the code that the trim predicts (code 3 at every corner) with a full-scale tone (0.4 V differential peak), and reads THD from the same 10 samples, where harmonics 2 to 4 of 1 MHz lie on bins of their own. Its record starts 1.8 us after reset release, where it started 1.1 us after, because the ideal filter's start transient has to fall under -90 dB of the fundamental on the harmonic bins (14 periods, four periods of circuit delay added). The run simulates 3.0 us, where it simulated 2.3 us.

Both versions of the bench were run at tt with `/usr/bin/time -v signoff sim signoff/decim.toml filter --corner tt -j 1`, each with its model block runs and the model, while other simulations shared the machine. The old bench (code 2, half scale) took 18.6 CPU-minutes (1,108 s user and 5 s sys) and the new one 21.5 CPU-minutes (1,288 s user and 5 s sys), 3.0 CPU-minutes more. The new run read a gain of -0.1421 dB, a THD of -57.65 dB (the third harmonic at -57.77 dB, the second at -85.64 dB and the fourth at -73.60 dB), 8.1879 mW and an agreement of -0.0146 dB, where the old one read -0.0364 dB, 8.1836 mW and -0.0268 dB. Three corners at that rate add about 9 CPU-minutes to the 161.6 of the run at commit e7c80fd, about 171 in all. A clean-clone CI run with this bench has not been made. The alias bench at code 3 took 18.6 CPU-minutes at tt under the same load, with the same 12-sample record and 1.3 us settle-in as at code 2. `make filter` from a fresh clone has not been timed again, and its 12 minutes with the 3.0 CPU-minutes added come to about 15.

## Ninth pass: the summing block run of the model

The model's summing block run now loads the summing section with the recursion section itself and holds ten steps in long phases A (the design note "Block linearity"). With `--samples 0`, on the 8-core machine shared with other runs, one model bench run took 7.7 CPU-minutes at tt, 7.7 at ss_cold and 7.8 at ff_hot, against about 1.4 before (12.3 CPU-minutes for the nine runs at tt). The summing block run takes most of that time. CI holds eleven model bench runs (three corners and eight mismatch samples at tt) and three filter runs that repeat the model's block runs, so the estimate is about 90 CPU-minutes more per CI run. No CI run has been made with this change, so that figure is not measured.

## Tenth pass: the summing transfer bench, the summing law and a failed run

This issue's work added three costs: the `sum` bench (six runs, and six more for its planted fault), the filter bench's full-scale THD record (3.0 us, with the model's block runs), and the model's summing block run with four steps into the recursion section as load, which every model bench run, every filter run and every run of the `cd2_forty_units` fault repeats (seventeen runs in all).

The CI run of commit e838816 failed after 89 minutes. At ff_hot the summing law's fit left 0.76 rms in the log of the error (the design note "Real-number model" says why), which stopped the filter bench and the model bench at ff_hot and left the `cd2_forty_units` fault with nothing to catch. The same run showed the trim taking two runs at tt: its crossing lay at code 2.496, so the search ran code 2 as well and picked it for a flatness 0.0002 dB nearer zero than code 3's.

Measured on one run each, on the 8-core machine with one or two other runs beside it:

| Run | Before | After | CPU time |
|---|---|---|---|
| `sum` at tt, 85 C | steps of at most 0.2 ns: 8.271 ns, 0.4177 % | steps of at most 0.5 ns: 8.305 ns, 0.4198 % | 109 s against 33 s (ngspice alone) |
| `sum` at tt, -40 C | DC sweep of the open-loop copy over +-0.3 V | over +-0.15 V, same 2 mV points: 8.129 ns, -0.0189 %, the same figures | 153 s in CI against 120 s |
| model's summing block run at tt | steps of at most 0.2 ns: tau 4.802 ns, slew 0.0255 V/ns | 0.5 ns: 4.800 ns, 0.0255 V/ns | 108 s against 74 s |
| model's summing block run at ss_cold | 0.2 ns: 6.289 ns, 0.0308 V/ns, delay 2.23 ns | 0.5 ns: 6.299 ns, 0.0308 V/ns, 2.17 ns | 111 s against 77 s |
| `model` bench at ff_hot | | with both cuts | 3.1 CPU-minutes |
| `alias` at tt | | unchanged | 19.6 CPU-minutes (`signoff sim`, one other whole-filter run beside it) |

Starting the summing block run's steps earlier, at 250 or 150 ns where they start at 400 ns, would have cut 14 % and 24 % more, but the section has not settled from its start by then, and the law's time constant read 7 % and 12 % shorter at tt, so that cut was not taken. The trim no longer runs a neighbour that the slope puts less than 0.001 dB nearer zero than the code it has (`trim::search`, tcltests `trim-tie-*`), which saves one whole-filter run at tt where the crossing sits on the half code.

The clean-clone CI run at commit 9265b7e, with every cut above but the DC sweep, passed (`SIGNOFF OPEN` on `signoff/decim.toml`, the two items in `signoff/pending`; `SIGNOFF PASS` on `signoff/recursion.toml`) in 70.4 minutes of wall time and 241.8 CPU-minutes (14,439 s user and 68 s sys, `/usr/bin/time -v bash .ci/run` with an empty HOME, nothing else running). That is 80 CPU-minutes more than the run at commit e7c80fd and 42 over the 200 that a 2-core machine allows. Its nine whole-filter runs each took one run (code 3 at every corner). Their wall times, four benches at a time: filter 21.2 to 23.1 minutes each with their model block runs, trim about 22 minutes at tt and 15 to 16 at ss_cold and ff_hot, alias about 14 minutes each. The same alias run at tt took 19.6 CPU-minutes an hour later with one other run beside it, so this machine's speed moves by a quarter or more between runs, and a CI figure is good to about that.

Where the 80 minutes went, from the runs' wall times: about 27 to the filter bench's longer record and its model block runs, about 15 to the model's summing block runs, about 16 to the `sum` bench and its fault, and the rest to the settle bench's longer record and to the machine. No cut that keeps every figure and every row has been found that would bring the run under 200 CPU-minutes: the nine whole-filter runs alone took about 155 of the 242. The candidates left are fewer MOSFET instances in the numerator (a design change), a shorter reset before each whole-filter record (each figure would move and has to be rerun), and a block run of the summing law without its 400 ns start.

The clean-clone CI run at commit 442eb33 (the same benches, with the `sum` bench's DC sweep over +-0.15 V) passed the same way (`SIGNOFF OPEN` on `signoff/decim.toml` with the same two pending items, `SIGNOFF PASS` on `signoff/recursion.toml`, exit 0) in 86.1 minutes of wall time and 314.3 CPU-minutes (18,771 s user and 85 s sys), started an hour after the run at 9265b7e with nothing else running. Its figures match those of 9265b7e to the printed digit but for a few in the last digit (the settling times by 0.001 to 0.002 ns, the tt agreement by 0.0001 dB) and the model's THD at tt (-81.89 against -81.41 dB), a difference between two runs of the same model bench whose cause was not looked into. The same work thus cost 242 and 314 CPU-minutes on this machine two hours apart; both are over the 200 aimed at.
