# CPU time of the benches

Each bench run is one ngspice run on one thread, or for the model and the
1.2 GHz sweep one Tcl runner with its ngspice and Icarus runs. The whole
`.ci/run` must stay within 150 minutes of user CPU time, because a machine of
this project's kind may have two cores and CI's limit is 120 minutes.

## CI run of commit c09ad3e

This is the present CI, less the duty row with mismatch, which left CI after
this run. `.ci/run` ran in a fresh clone with an empty HOME on an otherwise
idle machine of 8 cores, with `signoff run` on 4 of them. It took 50.4
minutes of wall time and 187.0 minutes of user CPU time, against 150.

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

