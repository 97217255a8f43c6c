# Real-number model

The model predicts the phase of every code of one quadrant at 1.2 GHz, band 1,
and the HD3 reduction of two matched SCPA halves driven at two of those
phases. It is written in SystemVerilog with `real` signals
(`model/distip_model.sv`) and runs in Icarus (`iverilog -g2012`). The Tcl
runner `model/run.tcl` makes its parameters from block runs at the corner and
sample it is given, writes them to a parameter file, runs the model and prints
its figures.

## Phase law

The phase of code k in quadrant q is

    phase(k) = phi0 + 90 q + 90 W(k) / W(64) + s(k)

- W(k) is the sum of the first k unit currents from the DC run of the sample,
  so a sample's unit mismatch enters the law through W alone.
- phi0 is the measured phase of code 0.
- s(k) interpolates linearly between the residuals of the measured codes,
  r(m) = phase(m) - phi0 - 90 Wn(m) / Wn(64), where Wn comes from the DC run
  without mismatch. The transient that measures the codes also runs without
  mismatch, so its residuals are taken against its own DAC.

The duty of each code is interpolated in the same way. The largest step is
the largest |phase(k) - phase(k - 1)| for k = 1 to 63.

We first interpolated s(k) with a natural cubic spline. Against the sweep of
the CI run of commit f216d24 at tt, the spline through the eight codes of an
earlier tt run (code 24 measured as well, code 12 held for 6 cycles) missed by
up to 0.61 degree (code 6), and linear interpolation through the same codes by
0.47 (code 9), because the spline overshoots between codes whose residuals
carry read errors of 0.1 to 0.4 degree. The model therefore interpolates
linearly.

## HD3 prediction

Two behavioural SCPA halves of equal amplitude follow their LO, each high for
the duty of its code around the centre of its pulse. The first half runs on
code 0 and the second on code c. The harmonic meter reads the fundamental and
the third harmonic of their sum over one LO period. Both halves are piecewise
constant, so each Fourier coefficient is the sum over the edges of the jump
times exp(-j n w t), divided by j 2 pi n. The meter is exact up to the 1 fs
time step of the model.

The HD3 reduction is HD3 of the two halves in phase (both on code 0) over HD3
at code c, in dB. For ideal halves this is Eq. 2.18 of Design of Spectral
Filtering Wireless Transmitters (Section 2.4). The model reports the best code
of the quadrant, which lies next to 60 degrees, with its offset from code 0.

## Parameters

| Parameter | Block run | Devices |
|---|---|---|
| Unit currents of W(k) | DC, bias and DAC, each unit steered to bus A in turn, buses held at 0.4 V (`model/units.spice`) | the corner, with the sample's mismatch |
| Unit currents of Wn(k) | a second run of the same DC deck | the corner without mismatch |
| phi0, measured phases and duties | transient of the core without the decoder (`model/core.spice`), described below | the corner without mismatch |

Every `model` run, nominal or sample, makes its own DC runs and its own
transient, because benches share no results. A nominal run uses one DC run for
both W and Wn. The runner writes the nominal header from the bench header by
putting the corner's own libraries in place of the mismatch libraries.

The runner fails with a message on a failed simulation, an error line in a
log, a missing measurement, a window that is not a scheduled code, a missing
or garbled parameter file, a code outside 0 to 63 and a failed Icarus run.

## Block run of the core

The core is the bias, the DAC (drawn and extracted), both integrators, the
summer, the comparator and the buffer into the PA LO driver, driven by the LO
through 50 ohm with 40 ps edges as in the other benches. The decoder is left
out. Each steering gate is driven through 1 kohm from a source per code
change with 40 ps edges. The steering edges start 117 ps after the lo_ip
source edge, so the units move close to where the decoder moves them in the
sweeps (106 to 131 ps after lo_ip at the core, note on the sweep phase
against held codes).

One transient holds code 0 from the operating point and then steps up through
the measured codes. Each code is read in the last cycle of its hold:

| Code | 0 | 12 | 34 | 40 | 46 | 54 | 63 |
|---|---|---|---|---|---|---|---|
| Cycles held | 28 | 8 | 4 | 4 | 4 | 4 | 6 |

Twenty codes held from their own operating points would cost about twenty
times the settling of one, so we measured how fast the core settles before
choosing the schedule. The runs below are scratch decks of this core and
earlier schedules of the model bench, all at tt in the work tree of branch
model, with the schematic blocks and the extracted array:

- From the operating point, code 0 reads 66.80 degrees in cycle 15 (counted
  from 0), 69.85 in cycle 24, 70.09 in cycle 27 and 70.14 in cycle 30. It
  then falls by about 0.01 degree a cycle while vbn settles. The coupled comparator inputs and vbn are
  the slow nodes. Starting the four LO phases at vdd/2, or with lo_in and
  lo_qn high, did not shorten the settling (66.84 and 66.69 degrees at cycles
  15 and 16 against 66.80), so the LO starts as in the other benches.
- A step up from code 0 overshoots. Counting the cycle in which the units
  move as the first, code 12 reads 88.66 degrees in the fourth and fifth
  cycles, 88.36 in the eighth and 88.22 in the tenth. The held law puts it
  near 88.2. A step from 0 to 4 reads 0.3 degree high in the fourth cycle.
  Code 12 is therefore held for 8 cycles.
- At codes 32 and above the reading lags. After a step of 6 codes, code 40
  reads 129.41 degrees in the third cycle and 129.87 in the fourth. After a
  step of 16 codes it reads 129.52 in the fourth cycle and 130.05 in the
  fifth, so above code 34 the steps are kept to 9 codes or less. Code 34,
  reached from code 12 in one step of 22 codes, reads 120.52 degrees, 0.08
  below its reading after a step of 10 codes. Code 63 reads 158.59 degrees
  in the fourth cycle after a step of 9 codes, 159.21 in the sixth, and
  159.58 held for 40 ns.

The held phases quoted come from `signoff sim signoff/distip.toml law_1g2
--corner tt` (work tree of branch model at commit 3b075b9, schematic blocks,
extracted array): 70.02, 82.03, 94.31, 117.99, 130.16, 142.20 and 159.58
degrees at codes 0, 8, 16, 32, 40, 48 and 63.

## Figures

Figures of `signoff sim signoff/distip.toml model --corner tt --samples 3 -j 2`
(nominal and three samples) and `--corner ss,ff --samples 0 -j 2`, both at
commit d5e14c2 (model, with its parameters from the schematic blocks and the
extracted array):

| Run | max_step_deg | Code | hd3_reduction_db | Best code | Its offset (deg) |
|---|---|---|---|---|---|
| tt | 1.565 | 35 | 41.11 | 40 | 59.83 |
| tt, sample 1 | 1.603 | 37 | 37.75 | 40 | 59.64 |
| tt, sample 2 | 1.606 | 36 | 38.23 | 40 | 59.67 |
| tt, sample 3 | 1.592 | 36 | 41.09 | 40 | 59.82 |
| ss | 1.820 | 6 | 34.76 | 37 | 59.39 |
| ff | 1.549 | 2 | 39.41 | 40 | 60.33 |

The same runs at commit 58cdc64, before the bias changes of the merge, gave
1.562, 1.600, 1.603 and 1.589 degrees and 40.79, 37.46, 37.94 and 40.76 dB at
tt, 1.867 degrees and 35.80 dB at ss, and 1.543 degrees and 48.43 dB at ff.
The HD3 figure moves by several dB when the best code lands a few tenths
of a degree closer to or further from 60 degrees, or when the duty of the two
codes differs by a few tenths of a percent.

The unit spread of the three samples is 1.96, 1.94 and 1.60 % (sigma over
mean of the 64 units of their DC runs at commit 58cdc64). The specification
rows take 12 samples at tt for the step and 6 at every corner for HD3. Those
were not run here.

At ss the figures are not trustworthy, because code 0 has not settled when it
is read (see the note on the model's block run at the slow corner).

The largest step of the model is the largest step of a smooth law plus the
unit mismatch. The sweeps also show steps that differ by up to 0.5 degree
between neighbouring codes (1.24 and 1.77 degrees at codes 6 and 7 at tt),
which eight measured codes cannot follow, so the model's step lies below the
sweep's (1.565 against 1.764 at tt, commit d5e14c2).

## Agreement with the sweep

sweep_1g2 runs the model as above and then the 64-code sweep, and prints
model_error_deg, the largest difference between the model and the sweep over
the 64 codes. Both laws are referred to their own code 0. The model's phi0
comes from the core without the decoder, and its absolute phase need not be
the sweep's. Fitting phi0 to the sweep would take a figure from the run that
the model is compared with, and would hide a lag that grows along the sweep.

`signoff sim signoff/distip.toml sweep_1g2 --corner tt` at commit d5e14c2
(sweep on the schematic blocks with the extracted array, model as above) gave
model_error_deg = 0.364 at code 6, against the specification's 0.7. The model
lies within +0.36 and -0.29 degree of the sweep at every code. The largest
errors sit where the sweep's own steps jump (codes 1 and 6), and the model
reads up to 0.29 degree below the sweep at codes 48 to 60. The sweep's own
largest step was 1.764 degrees (code 7). The same run at commit 58cdc64,
before the bias changes of the merge, gave 0.364 at code 1, and so did the
schedule with code 24 also measured (commit c85de67).

The model does not predict the lag of the sweep against held codes (up to 0.55
degree at tt, note on the sweep phase against held codes). Its own readings,
taken four to eight cycles after a code change, lag in the same way at codes
32 and above, though less. At code 63 the model of commit 58cdc64 reads
159.22 degrees, the sweep 159.01 and the held law 159.58, each against a code
0 within 0.07 degree of 70.04.

## CPU time

A `model` run at tt simulates 50.2 ns of the core, plus the DC run (about 2
seconds, two in a sample run) and Icarus (about 1 second). CPU time on this
shared machine moved with the load of the other runs. The runner at tt,
started by hand with the header and netlist of a `signoff sim` run, took:

| Schedule | Commit | CPU seconds | Load average |
|---|---|---|---|
| with code 24, 63.25 cycles | c504ab6 | 80.6 | about 5 |
| with code 24, 63.25 cycles | c504ab6 | 128.9 | about 6 |
| without code 24, 60.25 cycles | 58cdc64 | 127.3 | about 5 |

The first two rows are the same run 15 minutes apart. Against the 72 seconds
that a model run may take at tt, the runs were 12 to 79 % over. Dropping another code would save about 5 seconds, and holding code 0
for 26 cycles about 3 seconds with phi0 0.12 degree low at tt. We have not
made either cut, because the agreement with the sweep has 0.34 degree left
and the slow corner already needs a longer hold of code 0 (note on the
model's block run at the slow corner).

Times of the `signoff sim` runs at commit 58cdc64, each including the
extraction of the array, with other runs on the machine:

| Run | CPU seconds | Runs at once |
|---|---|---|
| model, ss and ff nominal | 177.4 | 2 |
| model, tt nominal and 3 samples | 446.9 | 2 |
| sweep_1g2, tt (model and sweep) | 889.5 | 1 |

At commit d5e14c2 the same runs took 238.9, 524.0 and 1005.7 CPU seconds.
