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

- W(k) is the sum of the first k unit currents from the DC run of the sample.
- phi0 is the measured phase of code 0.
- s(k) interpolates linearly between the residuals of the measured codes,
  r(m) = phase(m) - phi0 - 90 W(m) / W(64).

The transient that measures the codes runs with the same sample as the DC
run. A sample's unit mismatch therefore enters through W, and the mismatch of
the comparator, buffer and integrators, which bends the law as well as
shifting it, enters through the residuals. Both runs instantiate the bias and
the DAC first, so the kit draws the same numbers for their devices in both. A
DC run with two extra devices after the DAC gave the same 64 unit currents,
and one with an extra device before the bias did not (tt, seed 3, scratch
decks, work tree of branch model2).

The duty of each code is interpolated in the same way. The largest step is
the largest |phase(k) - phase(k - 1)| for k = 1 to 63.

We first interpolated s(k) with a natural cubic spline. Against the sweep of
the CI run of commit f216d24 at tt, the spline through the eight codes of an
earlier tt run (code 24 measured as well, code 12 held for 6 cycles) missed by
up to 0.61 degree (code 6), and linear interpolation through the same codes by
0.47 (code 9), because the spline overshoots between codes whose residuals
carry read errors of 0.1 to 0.4 degree. The model therefore interpolates
linearly.

The measurement reads each phase in 0 to 360 degrees. At ff the law crosses
360 degrees between codes 0 and 12, so the runner unwraps the measured codes
in order, each within half a turn of the one before. Without it two ff samples
of the CI run of commit c09ad3e read a largest step of 28.46 degrees.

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
| phi0, measured phases and duties | transient of the core without the decoder (`model/core.spice`), described below | the corner, with the sample's mismatch |

Every `model` run, nominal or sample, makes its own DC run and its own
transient from the bench header, because benches share no results.

The runner fails with a message on a failed simulation, an error line in a
log, a missing measurement, a window that is not a scheduled code, a missing
or garbled parameter file, a code outside 0 to 63, a failed Icarus run and an
operating point that source stepping cannot find.

## Block run of the core

The core is the bias, the DAC (drawn and extracted), both integrators, the
summer, the comparator and the buffer into the PA LO driver, driven by the LO
through 50 ohm with 40 ps edges as in the other benches. The decoder is left
out. Every LO phase is held high at the operating point and falls to its wave in
the first 40 ps, as in the other benches, so code 0 settles within 0.03
degree in 23 cycles at tt, ss and ff. From this start KLU finds no operating
point for most mismatch samples at ss, so the core runs on Sparse (note on the
operating point of the benches). In the CI run of commit 64e80b3 the model
read 0.62 degree from the sweep at tt, 0.89 at ss and 0.62 at ff. Each steering gate is driven through 1 kohm from a source per code
change with 40 ps edges. The steering edges start 117 ps after the lo_ip
source edge, so the units move close to where the decoder moves them in the
sweeps (106 to 131 ps after lo_ip at the core, note on the sweep phase
against held codes).

One transient holds code 0 from the operating point and then steps up through
the measured codes. Each code is read in the last cycle of its hold:

| Code | 0 | 12 | 34 | 40 | 46 | 54 | 63 |
|---|---|---|---|---|---|---|---|
| Cycles held | 24 | 8 | 4 | 4 | 4 | 4 | 6 |

Twenty codes held from their own operating points would cost about twenty
times the settling of one, so we measured how fast the core settles before
choosing the schedule. The runs below are scratch decks of this core and
earlier schedules of the model bench, all at tt in the work tree of branch
model, with the schematic blocks and the extracted array:

- From an operating point with every LO phase low, as in the other benches,
  code 0 reads 66.80 degrees in cycle 15 (counted from 0), 69.85 in cycle
  24, 70.09 in cycle 27 and 70.14 in cycle 30. It then falls by about 0.01
  degree a cycle while vbn settles. Starting the four LO phases at vdd/2, or
  with lo_in and lo_qn high, did not shorten the settling (66.84 and 66.69
  degrees at cycles 15 and 16 against 66.80). At ss this start left code 0
  3.2 degrees low after 28 cycles, and the start with every LO phase high
  replaced it (notes on the model's block run at the slow corner and on the
  operating point of the benches, where the settling of code 0 from each
  start is tabled at tt, ss and ff).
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

Figures of `signoff sim signoff/distip.toml model --corner tt --samples 3 -j 3`
(nominal and three samples) and `--corner tt,ss,ff --samples 0 -j 2`, both at
commit 04fb880 (model, with its parameters from the schematic blocks and the
extracted array). Each sample's transient runs with its own mismatch.

| Run | max_step_deg | Code | hd3_reduction_db | Best code | Its offset (deg) | Duty at codes 0 and 40 (%) |
|---|---|---|---|---|---|---|
| tt | 1.567 | 39 | 41.93 | 40 | 59.86 | 49.73, 48.34 |
| tt, sample 1 | 1.688 | 37 | 33.93 | 40 | 60.64 | 50.24, 48.56 |
| tt, sample 2 | 1.773 | 36 | 48.83 | 39 | 60.12 | 49.57, 49.35 |
| tt, sample 3 | 1.616 | 9 | 27.67 | 40 | 59.79 | 46.22, 44.55 |
| ss | 1.533 | 2 | 39.87 | 40 | 60.34 | 49.45, 49.39 |
| ff | 1.538 | 9 | 46.84 | 40 | 60.08 | 49.79, 48.77 |

The same runs at commit 49c45f6, with gmin stepping at the operating point,
differ by at most 0.002 degree and 0.6 dB (sample 2).

The duties are those of the measured codes 0 and 40 in each run's
transient. Sample 3 misses the specification's 30 dB although its best code
lies 0.21 degree from 60 degrees. Its comparator and buffer move the duty to
46.2 % at code 0 and 44.6 % at code 40. Away from 50 % the third harmonic of
a pulse changes quickly with its width, so the two halves no longer cancel.
This is the duty error with mismatch of the comparator, seen at 2.0 GHz and ss
in the whole core (note on the output duty cycle with mismatch), and it
belongs to the comparator, not to the model. When the transient ran without
mismatch (commit d5e14c2), the same three seeds gave 37.75, 38.23 and 41.09
dB and largest steps of 1.603, 1.606 and 1.592 degrees.

The unit spread of the three samples is 1.98, 1.97 and 1.62 % (sigma over
mean of the 64 units of their DC runs). The specification rows take 12
samples at tt for the step and 6 at every corner for HD3. Those were not run
here.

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

`signoff sim signoff/distip.toml sweep_1g2 --corner tt` at commit 49c45f6
(sweep on the schematic blocks with the extracted array, model as above) gave
model_error_deg = 0.361 at code 1, against the specification's 0.7. The model
lies within +0.36 and -0.27 degree of the sweep at every code. The largest
errors sit where the sweep's own steps jump (codes 1 and 6), and the model
reads up to 0.27 degree below the sweep at codes 48 to 60. The sweep's own
largest step was 1.764 degrees (code 7). The model's figures at tt are the
same at commit 5be63d0. Before the start with every LO phase high, the same
run gave 0.364 at code 6 (commit d5e14c2).

The model does not predict the lag of the sweep against held codes (up to 0.55
degree at tt, note on the sweep phase against held codes). Its own readings,
taken four to eight cycles after a code change, lag in the same way at codes
32 and above, though less. At code 63 the model of commit 58cdc64 reads
159.22 degrees, the sweep 159.01 and the held law 159.58, each against a code
0 within 0.07 degree of 70.04.

## CPU time

A `model` run at tt simulates 44.4 ns of the core (53.25 cycles), plus the DC
run (about 4 seconds) and Icarus (under a second). A sample run makes one DC
run, the same as a nominal run. CPU time on this shared machine moves with
the load of the other runs, so settings were compared side by side, started
together. The runner was started by hand with the header and netlist of a
`signoff sim` run at tt, nominal:

| Runner | Cycles | CPU seconds | Load average |
|---|---|---|---|
| commit e5ff25d (low start, code 0 held 28 cycles) | 59.25 | 114.6 | 3.6 |
| commit 49c45f6 (high start, code 0 held 22 cycles) | 53.25 | 123.7 | 3.5 |
| commit e5ff25d | 59.25 | 106.5 | 3.4 |
| commit 5be63d0 (as 49c45f6, no gmin stepping) | 53.25 | 97.5 | 3.7 |

Each pair of rows ran at the same time. The high start alone did not pay,
because gmin stepping fails from it and the operating point then took 16.1
CPU seconds at tt against 4.5 from the low start. Without gmin stepping Newton
finds the same operating point in 3.6 seconds (2.7 at ss, where gmin stepping
took 9.3), and the run is 9 % cheaper than before. In the `signoff sim` run of
the three samples at commit 49c45f6 (two runs at once, load about 3) each run
took 73 to 86 seconds, and in the run at commit 04fb880 (three at once) 110
to 115 seconds. The runner of commit 04fb880 alone on the machine (load
average below 1) took 121.3 CPU seconds, so the spread from run to run is
larger than any of the savings below.

Against the 72 seconds that a model run may take at tt, the run is 1 to 68 %
over (73 to 121 seconds). The cuts we weighed, each run at tt in the work tree of branch model2 against
the sweep of the `sweep_1g2` run below:

- A largest time step of 20 ps in place of 10 ps. Side by side it cut the
  time points by 30 % but the CPU time by only 6 % (98.3 against 104.6
  seconds), and it moved code 40 by 0.40 degree against code 0. Not taken.
- Code 0 held 20 cycles. The model error stayed at 0.359 degree (code 1),
  and the run is 2 cycles shorter, but code 0 is then read 0.16 degree above
  settled at ss (note on the model's block run at the slow corner). Not taken.
- Six codes (0, 12, 34, 43, 52 and 63) with code 0 held 20 cycles, 47.25
  cycles in all. The model error grew to 0.536 degree (code 48). Not taken.
- Leaving out code 54, code 46 or code 12 from the measured codes of the
  run above gave model errors of 0.80, 0.88 and 0.53 degree.

The model therefore stays over its CPU share. A further saving needs a
cheaper core per cycle, not a shorter schedule.

Times of the `signoff sim` runs at commit 49c45f6, each including the
extraction of the array, with other runs on the machine:

| Run | CPU seconds | Runs at once |
|---|---|---|
| model, ss and ff nominal | 147.5 | 2 |
| model, tt nominal and 3 samples | 310.8 | 2 |

At commit 04fb880, `model` at tt, ss and ff nominal took 288.8 CPU seconds
(two runs at once), and at tt with three samples 453.5 (three at once). The
time of the `sweep_1g2` run was not measured.
