# CPU time of the benches

Each bench run is one ngspice run on one thread, or for the model and the
1.2 GHz sweep one Tcl runner with its ngspice and Icarus runs. The whole
`.ci/run` must stay within 150 minutes of user CPU time, because a machine of
this project's kind may have two cores and CI's limit is 120 minutes.

## CI run of commit e9d669a

Commit e9d669a changed documents only, so its circuits and benches are those
of commit 64e80b3 below. `.ci/run` ran in a fresh clone with an empty HOME on
an otherwise idle machine of 8 cores, with `signoff run` on 4 of them. It took
45.4 minutes of wall time and 166.1 minutes of user CPU time, against 150,
and exited 0. The CPU time of each bench was not collected in this run.

## CI run of commit 64e80b3

This is the present CI. The benches start with every LO phase high and hold
their first code for 30 ns (20 ns in rotation), the common-mode step runs on
the core without the decoder, the model's core and duty_2g0 use Sparse, and
every other bench and the array's configuration use KLU (note on the
operating point of the benches). `.ci/run` ran in a fresh clone with an empty
HOME on an otherwise idle machine of 8 cores, with `signoff run` on 4 of
them. It took 46.6 minutes of wall time and 168.8 minutes of user CPU time,
against 150, and exited 0.

| Bench | Runs | CPU time (s) |
|---|---|---|
| model | 25 | 2537 |
| sweep_1g2, with the model | 3 | 2092 |
| startup | 3 | 1761 |
| rotate | 3 | 1263 |
| sweep_1g0 | 1 | 690 |
| sweep_2g0 | 1 | 506 |
| duty_2g0 | 1 | 349 |
| cmfb_step (core without the decoder) | 3 | 283 |
| supply | 1 | 169 |
| cmfb, headroom | 7 | 58 |
| dac_units (array configuration) | 12 | 166 |

The runs of the interpolator add up to 162 minutes, the planted faults took
109 s of wall time and the array's configuration about a minute. By the run
lengths the changes since the run of commit c09ad3e save about 20 CPU
minutes: 30 ns of each sweep at 1.2 GHz and 10 ns of the others, 10 ns of
each rotation, half of each common-mode step and 7 minutes of the array's
configuration. The measured total fell by 18 minutes less the duty row that
left CI, but the benches that did not change took longer than in that run.
Start-up, identical in both, took 1761 CPU seconds against 1291, and rotation
1263 against 1090 although its run is 12 % shorter. The spread from one CI run
to the next is therefore as large as the savings, and the total stays over
150 minutes:

- The model rows need 25 runs of `model`, about 101 CPU seconds each against
  the 72 planned. The model's core needs Sparse for its operating point with
  mismatch, at about a quarter more time an iteration than KLU.
- sweep_1g2 runs the model beside its sweep at every corner.
- Start-up and rotation at three corners take 50 minutes together, and
  neither has a hold left to shorten: start-up must run past its 100 ns limit,
  and each rotation point needs eight cycles after a quadrant change.

## CI run of commit 633d49a

This run had the benches' start with every LO phase high and the shorter first
holds (note on the operating point of the benches), the common-mode step on
the core without the decoder, KLU in the array's own configuration, and
Sparse in every bench of the interpolator. `.ci/run` ran in a fresh clone with
an empty HOME on an otherwise idle machine of 8 cores, with `signoff run` on 4
of them. It took 48.8 minutes of wall time and 176.2 minutes of user CPU time,
and exited 0.

| Bench | Runs | CPU time (s) |
|---|---|---|
| sweep_1g2, with the model | 3 | 2488 |
| model | 25 | 2452 |
| startup | 3 | 1979 |
| rotate | 3 | 1259 |
| sweep_1g0 | 1 | 649 |
| sweep_2g0 | 1 | 464 |
| duty_2g0 | 1 | 306 |
| cmfb_step (core without the decoder) | 3 | 304 |
| supply | 1 | 167 |
| cmfb, headroom | 7 | 77 |
| dac_units (array configuration) | 12 | 162 |

The runs of the interpolator add up to 169 minutes. Start-up, whose benches
changed only in the solver, took 1979 CPU seconds against 1291 in the run of
commit c09ad3e, and rotation 1259 against 1090 despite its shorter hold. A
side-by-side run put Sparse at about a quarter more time an iteration than KLU
(note on the operating point of the benches), so the next run went back to
KLU wherever the operating point allows it. The array's configuration fell
from about 10 to under 3 CPU minutes with KLU.

## CI run of commit c09ad3e

This run still had the duty row with mismatch, which left CI after it.
`.ci/run` ran in a fresh clone with an empty HOME on an otherwise idle
machine of 8 cores, with `signoff run` on 4 of them. It took 50.4 minutes of
wall time and 187.0 minutes of user CPU time, against 150.

| Bench | Runs | CPU time (s) |
|---|---|---|
| sweep_1g2, with the model | 3 | 2708 |
| model | 25 | 2367 |
| startup | 3 | 1291 |
| rotate | 3 | 1090 |
| duty_core_2g0 (now outside CI) | 6 | 699 |
| sweep_1g0 | 1 | 632 |
| cmfb_step | 3 | 580 |
| sweep_2g0 | 1 | 516 |
| duty_2g0 | 1 | 298 |
| supply | 1 | 185 |
| cmfb, headroom | 7 | 46 |

The runs add up to 174 minutes. The planted faults took 80 s of wall time,
the array's own configuration about 3 minutes and the tcltest cases about
1.5 minutes. Without the duty row with mismatch the same run would take about
175 minutes, which was not measured. That is still over 150, and the reasons
are:

- The model rows need 25 runs of `model`, each about 95 CPU seconds against
  the 72 planned. A shorter block run moved the figures more than it saved
  (real-number model note, CPU time).
- sweep_1g2 runs the model beside its sweep at every corner.
- Start-up and rotation at three corners take 40 minutes together.

Against the run of commit 40a36dd the same benches took less CPU
time each with four runs at a time than with eight, 17 to 32 % (startup 1291 s against
1906, rotate 1090 against 1332, cmfb_step 580 against 701), and the model
runs took more (2367 s for 25 working runs against 2019 s with six failing
early).

## CI run of commit 40a36dd

This run had the model (25 runs of `model`, and one in each sweep_1g2 run),
the duty row with six mismatch samples on the core without the decoder, KLU,
and the code-step benches out of CI. `.ci/run` ran in a fresh clone with an
empty HOME on an otherwise idle machine of 8 cores, with `signoff run` on
every core. It took 32.9 minutes of wall time and 195.6 minutes of user CPU
time, over the 150 and over the 180 that CI must never pass. The six ss
samples of the model and the six samples of the duty row lost their operating
point in seconds (note on the model's block run at the slow corner), so a run
in which they work would have cost about 25 minutes more.

| Bench | Runs | CPU time (s) |
|---|---|---|
| sweep_1g2, with the model | 3 | 2881 |
| model | 25 (6 failed early) | 2019 |
| startup | 3 | 1906 |
| rotate | 3 | 1332 |
| sweep_1g0 | 1 | 843 |
| cmfb_step | 3 | 701 |
| sweep_2g0 | 1 | 621 |
| duty_2g0 | 1 | 347 |
| supply | 1 | 174 |
| duty_core_2g0 | 6 (all failed early) | 61 |
| cmfb, headroom | 7 | 58 |

Each figure is the span from the first to the last file written in the run's
folder, which is the CPU time of a run on one thread while it has a core to
itself. The runs add up to 183 minutes, and the array's own configuration,
the planted faults and the tcltest cases make up the rest.

Runs that share every core cost more CPU time each. The model's runner took
73 to 86 CPU seconds a run with two at once and 110 to 115 with three at once
(real-number model note, CPU time), and sweeps took 320 to 420 s two at a
time in the decoder's design runs against 831 to 919 s with eight at once in
the CI run of commit d07a0a5 (below), on designs that differed in detail. The
Makefile therefore gives `signoff run` half of the cores.

## Earlier runs

Each bench is one ngspice run on one thread. The times below come from the CI
run of commit d07a0a5 in a fresh clone (`.ci/run`, both configurations, the
DAC array drawn and extracted), taken from the time stamps of each run's deck
and log, with up to eight runs sharing eight cores. They include the
operating point and the post script.

| Bench | tt (s) | ss (s) | ff (s) | Budget |
|---|---|---|---|---|
| sweep_1g2 | 919 | 831 | 906 | 900 s a sweep |
| sweep_1g0 | 971 | | | 900 s a sweep |
| sweep_2g0 | 759 | | | 900 s a sweep |
| rotate | 516 | 467 | 504 | |
| startup | 684 | 604 | 717 | |
| step_hold | 482 | 432 | 465 | |
| step_hold_down | 513 | 445 | 504 | |
| cmfb_step | 256 | 238 | 256 | |
| duty_2g0 | | 514 | | |
| supply | 234 | | | |
| cmfb | 12 | 14 | 8 | |
| headroom, bands 0 and 3 | | 8, 12 | 6, 5 | |

The runs add up to 205 CPU minutes. The spec check of signoff/distip.toml
took 29 minutes of wall time and the whole CI run 33 minutes, against the
aim of 45. The array's own configuration (DRC, LVS, extraction with wire
resistance, 12 mismatch samples of dac_units and the layout fault) takes
about 1.5 minutes.

Runs that share the machine take longer than one run alone: the sweeps of
the decoder's design runs, two at a time, took 320 to 420 s. Against the whole
run of commit 4408980 (sweep_1g2 at 1094, 1086 and 1143 s) the sweeps are 16
to 23 % faster; the decoder now has 574 transistors against 604, and we have
not separated what else changed the step count.

Not run in CI: law_1g2, the held-code law (no row uses it; about 9.5 minutes
a corner on one core with `signoff sim`), hold_1g2, one held code through the
decoder for 80 ns (12 to 14 minutes a run with twelve runs sharing the eight
cores), and the crossed corners (see the crossed-corner note).

The CI run of commit 161dc7c, with the shielded gate lines, the wider summing
loads and the four-stage buffer, took 37 minutes of wall time and 248 minutes
of user CPU time, and its spec check 1971 s. The table above was not redone
for it.

The CI run of commit f216d24, in which sweep_1g2, the step benches and
duty_2g0 hold their first code for 60 ns, took 49.7 minutes of wall time and
334 minutes of user CPU time, against the 45 minutes asked. Its spec check took
2614 s. The runs of that check add up to 310 minutes (time stamps of each run's
deck and log). By the run lengths, the longer holds cost about 27 CPU minutes,
which leaves about 59 of the 86 more than the run of commit 161dc7c
unexplained. The run times of that earlier run were not kept, so the two
cannot be compared bench by bench. The benches start in the order of the
configuration. The sweeps, supply, rotate and duty_2g0 started first, and the last
step_hold_down run started 31 minutes in and ended the check 12 minutes
later. A longest-first order would shorten the check by about 3 minutes,
which is not enough on its own.

For the next CI run (commit 54b21e9) the benches of signoff/distip.toml were
listed longest first and the Makefile ran the two configurations side by side.
The runs still started in the order of the specification rows, with the own
rows last, so the bench order changed nothing, and it was put back. Running the array's check beside it did not help either: its spec check took 622 s against 227 s alone, so the Makefile runs the configurations one after the other again. That CI run took
55.3 minutes of wall time and 378 minutes of user CPU time.

| Bench | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| sweep_1g2 | 1469 | 1314 | 1508 |
| sweep_1g0 | 1339 | | |
| sweep_2g0 | 978 | | |
| rotate | 752 | 634 | 745 |
| startup | 1023 | 919 | 1019 |
| step_hold | 858 | 758 | 833 |
| step_hold_down | 844 | 733 | 734 |
| cmfb_step | 336 | 291 | 317 |
| duty_2g0 | | 863 | |
| supply | 321 | | |
| cmfb | 9 | 13 | 8 |

