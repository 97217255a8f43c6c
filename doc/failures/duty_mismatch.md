# Output duty cycle with mismatch

Without mismatch, duty_2g0 reads 49.06 and 49.44 % at codes 0 and 43 (2.0
GHz, band 3, ss, 1.08 V, −40 °C, DAC array extracted). A run of the same
bench with four fixed-seed mismatch samples (`signoff sim` with `--samples
4`, commit e5dcdb4) gave the figures below against 50 ± 3 %. Three samples
of four missed, and code 43 was worse than code 0 in every sample that
missed.

| Sample | Code 0 (%) | Code 43 (%) |
|---|---|---|
| 1 | 53.37 | 54.45 |
| 2 | 43.78 | 38.44 |
| 3 | 52.54 | 52.79 |
| 4 | 45.13 | 36.29 |

## How the kit draws mismatch

`signoff` runs a sample with the kit's `_mismatch` sections of the MOS,
resistor and capacitor libraries and `.option seed=N`. Every sg13_lv device
then draws its own threshold shift with a sigma of 3.9 mV·um (NMOS) or 2.2
mV·um (PMOS) over the square root of its gate area, a mobility factor, and
absolute width and length shifts of 4 nm and 2 nm sigma, which do not shrink
with area. Every instance draws once, whatever its finger count. Setting
`mm_ok=0` on an instance takes it out of the draw, and the later instances
then take other numbers, so a run with mismatch in one block only is a new
sample rather than a part of a full one.

## Runs

The comparator and buffer were run alone at ss and 2.0 GHz, driving the PA
LO driver, with the summing nodes modelled as in the comparator block
testbench (275 fF and 20 kohm each, fed by ideal current sources that give
the wave of the code). Without mismatch this replay comes within 0.4 %
of the whole core (49.09 % at code 43 against 49.44 in duty_2g0). The duty of every
stage was read over the last eight periods of a 20 ns run, from the zero
crossings of the differential nodes and the vdd/2 crossings of the others.
Each run takes about 10 CPU seconds. With mismatch in every device of the
two blocks (seeds 1 to 8, code 43), out read 45.86, 40.73, 48.87, 41.93,
41.50, 55.12, 56.26 and 44.15 %, an rms spread of 5.7 % about a mean of 46.8
%, which is the spread of the whole-core samples. The error grows along the
chain. In seed 2, for example, the duty falls by 0.6 % at out1, by 3.5 %
more at out2, 2.1 % more at out3 and 3.7 % more in the buffer.

Mismatch was then left in one group of devices at a time (seeds 1 to 6, code
43), and the rms deviation of out from the nominal run is:

| Devices with mismatch | rms (%) |
|---|---|
| Difference-stage mirrors (xmnd, xmnm, 0.4/0.13 um) | 3.11 |
| First stage, all devices | 2.27 |
| First-stage NMOS (xmn1, 4/0.13 um) | 1.59 |
| Buffer | 1.45 |
| Inverter stages and cross-coupling | 0.82 |
| Difference-stage PMOS (xmpa, xmpb, 0.75/0.13 um) | 0.71 |
| First-stage PMOS (xmp1, 3/0.13 um) | 0.39 |
| Difference-stage mirrors, width and length shifts only | 0.25 |

## Cause

The duty is set by offsets met after the AC coupling, because every offset
shifts the rising and the falling crossing of its stage in opposite
directions. At 2.0 GHz one percent of duty is 5 ps of pulse width, so 2.5 ps
at each edge. The differential slope of out1 at the crossing is about 4 V/ns
at ss (from the out1 offsets and the out1 duty of the runs below), so 10 mV of
offset there is about 1 % of duty, before the later stages add their own gain.

- The difference stage compares out1_sp with out1_sn through a PMOS device
  and an NMOS mirror on each side. Each mirror device of 0.4/0.13 um has a
  threshold sigma of 17 mV, and at 9 uA with gm/I of 10.3 two of them give a
  current error of 25 % sigma, which is 25 mV at the PMOS gates (gm/I of 10).
  The run with mismatch in the mirrors alone gave 3.1 % rms, the largest
  share, and their width and length shifts alone gave 0.25 %, so the mirror
  needs area rather than length.
- out1 sits one PMOS gate-source voltage below vdd at the current of xmn1,
  so a mismatch of xmn1 or xmp1 between the two sides is a DC offset at the
  difference stage, which the input coupling does not remove. The eight
  seeds of the first cut gave an out1 offset of 9.1 mV rms.
- The stages after out1 have slow edges at ss and 2.0 GHz (out2 is a
  current-mode node of about 10 uA), so their delay depends on the overdrive,
  and a duty error at out1 grows about three times by out.

Delay mismatch between the two halves of an LO path enters in a different
way. For a single triangle (code 0) the zero crossings lie at the middle of
each ramp once the coupling has removed the mean, so a duty error of the pair
drive changes the ramp lengths but not the output duty. At code 43 two
triangles add, and the crossing then moves with the duty of each drive, but
only by a fraction of the drive's error. Mismatch in the integrators alone
was run on the whole core with two seeds (Whole core, below).

## Attempts

Each attempt was run in the replay at ss, 2.0 GHz, code 43, seeds 1 to 8. The
delay is from the centre of the input's positive half-wave to the centre of
the out pulse, modulo the period, and its change from code 0 to code 43 is
the comparator's share of the phase law at 2.0 GHz.

| Attempt | Change | Nominal (%) | Mean, rms of 8 seeds (%) | Delay change, code 0 to 43, ss / tt / ff (ps) |
|---|---|---|---|---|
| 0 | First cut (commit 3b075b9) | 49.09 | 46.80, 5.70 | 15.4 / 17.0 / 15.6 |
| 1 | Difference PMOS 1.5/0.13, mirrors 0.8/0.39 um, inverter stages, cross-coupling, output stage and buffer input doubled, buffer taper 0.8, 1.4, 3 and 6 um | 49.31 | 48.13, 2.34 | 18.2 / 18.9 / 18.2 |
| 2 | Attempt 1 with xmn1 8/0.26 um (xmbias 1/0.26) and mirrors 1.2/0.6 um | 49.30 | 47.60, 3.65 | 23.3 / – / – |
| 3 | Attempt 1 with the first stage at twice the current (xmn1 8 um and xmp1 6 um in four fingers) | 49.31 | 48.40, 2.13 | 16.2 / 17.3 / 16.8 |
| 4 | Attempt 1 with mirrors 0.8/0.26 um | 49.23 | 48.02, 2.50 | 18.6 / – / – |
| 5 | Attempt 1 with difference PMOS 2/0.18 um | 49.31 | 48.01, 2.89 | 20.4 / – / – |
| 6 | Attempt 3 with the output-stage PMOS (xmp4) at 3.2 um, both sides | 50.32 | 49.42, 2.14 | 16.2 / 17.4 / 16.9 |

Attempt 1 took the spread from 5.7 to 2.3 %. In its runs with mismatch in one
group at a time, the first stage then led (2.34 % rms), ahead of the
difference stage (1.25), the buffer (0.72) and the inverter stages (0.39).
Longer devices (attempts 2, 4 and 5) slowed out2 and the mirror node, and the
later stages then turned the same offsets into more duty error, so speed
counts as much as area here. Attempt 3 lowered the out1 offset from 9.4 to
6.8 mV rms (same seeds) and kept the comparator's delay change with code
within 1.2 ps of the first cut. The samples of every attempt sat about 1 %
below their nominal on average, because a short pulse loses more of its
swing in the slow stages than a long one gains, so attempt 6 moved the
nominal from 49.3 to 50.3 % with the ratio of the output stage. In the replay
its nominal duty was 50.33, 50.32 and 50.26 % at ss, tt and ff at code 0
(50.32, 50.26 and 50.17 % at code 43). It raised the largest step of
sweep_1g2 at tt from 1.77 degrees (code 36) to 1.83 (code 3), in `signoff sim`
runs of commits 6f60e31 and b962e53, and was undone. Attempt 3 is the design
now in `circuits/distip_comparator.spice` and `circuits/distip_buffer.spice`.
With it, sweep_1g2 gave largest steps of 1.77, 1.84 and 1.83 degrees at tt,
ss and ff (`signoff sim` of the same circuits, commits 6f60e31 and 44e9f63),
against 1.77, 1.82 and 1.93 in the CI run of commit f216d24, and sweep_2g0
gave 2.06 degrees at tt (code 20, commit aea24e8) against 2.29.

## Whole core

duty_2g0 was run at ss with six fixed-seed samples on attempt 3 (`signoff
sim` with `--samples 6`, commit d1dd300, schematic blocks, array extracted).
The phase columns are the pulse centres of codes 0 and 43 against the lo_ip
edge, and their difference would be 60.5 degrees on the ideal law.

| Run | Code 0 (%) | Code 43 (%) | Phase, code 0 (deg) | Phase, code 43 (deg) | Difference (deg) |
|---|---|---|---|---|---|
| Nominal | 49.25 | 49.32 | 1.72 | 74.85 | 73.13 |
| Sample 1 | 51.45 | 51.78 | 344.73 | 55.41 | 70.68 |
| Sample 2 | 47.92 | 46.45 | 6.84 | 81.18 | 74.34 |
| Sample 3 | 50.10 | 49.67 | 355.44 | 66.28 | 70.84 |
| Sample 4 | 48.28 | 45.61 | 4.14 | 79.94 | 75.80 |
| Sample 5 | 48.81 | 49.86 | 346.02 | 55.86 | 69.84 |
| Sample 6 | 48.25 | 48.06 | 1.64 | 72.13 | 70.48 |

Two samples of six miss, both at code 43 (46.45 and 45.61 %), and the twelve
figures spread by 1.83 % (sigma as printed by `signoff`), against six of the
first cut's eight figures outside the limit and the worst at 36.29 %. Each run
took 311 to 350 CPU seconds, three at a time. Attempt 6 (commit b962e53) gave the same phase
differences within 0.2 degree and moved every duty figure up by about 1 %,
and again two samples missed at code 43 (53.13 % in sample 1, 46.61 % in
sample 4).

The whole core adds an error that depends on the code, and it sits on the
rising edge of out. Taken against the nominal run, the rising edge moves
between code 0 and code 43 by −5.1 to +7.6 degrees in the six samples and the
falling edge by −3.2 to −1.5 (sample 4: the rising edge moves 7.6 degrees
later than in the nominal run and the falling edge 2.3 earlier), so the duty
at code 43 and the phase difference between the codes move together. The
phase difference of the six samples spreads from 69.8 to 75.8 degrees, so
mismatch bends the law at 2.0 GHz by several degrees between codes 0 and 43
rather than shifting it.

Three runs of the whole core kept mismatch in one part only, with the other
devices at their nominal values (`mm_ok=0`), which makes each a new sample:

| Mismatch in | Design | Seed | Code 0 (%) | Code 43 (%) | Difference against its nominal (deg) |
|---|---|---|---|---|---|
| Integrators (LO selectors, restoring inverters, pairs) | d1dd300 | 1 | 49.94 | 49.67 | +0.44 |
| Integrators | d1dd300 | 2 | 48.74 | 48.57 | +0.99 |
| Comparator and buffer | b962e53 | 1 | 48.15 | 46.69 | −0.28 |

The integrators alone moved the duty by 0.75 % at most and the phase
difference by up to 1 degree. The comparator and buffer alone gave the larger
duty error and most of its change with code, because the summing wave is
smaller at code 43 (note on the duty at the slow corner). Neither alone
explains the spread of the phase difference, and mismatch in the DAC, the
summer and the bias was not run on its own.

Sample 1 of attempt 3 was first run on the earlier bench, which stepped from
code 0 to 43 after 28 ns (commit 6f60e31). After the step it lost its output pulses
from 29.5 to 35.9 ns and was still moving by 0.16 % a ns when its window
closed. duty_2g0 now holds each code from its own operating point for 32 ns.
Seeds 1 and 2 held for 60 ns each (commit 6f60e31, the same circuits as
d1dd300) settled at 51.40 and 51.70 % and at 47.89 and 46.39 %, and were
within 0.07 % of those figures after 31 ns.

## What is left

Sizing has cut the spread of the comparator and buffer from 5.7 to 2.1 % rms,
for about 0.24 mA more at tt (supply 1.357 mA in `signoff sim` of commit
6f60e31, against 1.12 in the CI run of commit f216d24). Each
further halving of an offset needs four times the area, and on the nodes
that set the duty the area slows the edges that convert offset into duty, so
the 2.1 % rms left by attempt 3 cannot be brought to the 1 % that a ±3 %
limit needs at three sigma by sizes alone. A structure that measures the
output duty and cancels the offset is needed, which is a change of the
architecture and is not built here. Because the code is static, such a loop
would also remove the part of the error that changes with code.

## Bench of the own row

Six samples of duty_2g0 cost 36 to 39 CPU minutes, a quarter of the whole CI
budget. The own row therefore runs on duty_core_2g0, the same holds and
windows on the core without the decoder, whose outputs sit at the rails at a
static code. Its first two samples at ss (`signoff sim` with `--samples 2`,
DAC array extracted, after the merge of the sized comparator) took about 146
CPU seconds each and read 49.21 and 46.21 % and 50.64 and 50.36 % at codes 0
and 43. Leaving out the decoder changes the order of the mismatch draws, so
these are other samples than those of duty_2g0 above, not the same ones
without the decoder. The specification's row stays on duty_2g0, with the
decoder.

In the CI run of commit c09ad3e the six samples of duty_core_2g0 read 49.21
and 46.21 %, 50.64 and 50.36 %, 44.95 and 43.91 %, 46.68 and 45.87 %, 49.98
and 51.32 %, and 49.39 and 51.11 % at codes 0 and 43, so 5 of 12 figures miss.
The row then left CI for `make duty-mismatch`, because it misses for the cause
above and CI was over its CPU time. The same duty error costs HD3 reduction in
the model (real-number model note), and the loop that would mend both was
reviewed (design review, duty-correction loop) and not built.

## Duty loop

The duty-correction loop (note on the duty-correction loop) was built after
the design review of it, and duty_core_2g0 was run at ss with six samples on
two commits (`signoff sim` with `--samples 6`, schematic blocks, DAC array
extracted):

| Sample | a88e1fc, code 0 | a88e1fc, code 43 | 90477a6, code 0 | 90477a6, code 43 |
|---|---|---|---|---|
| 1 | 50.37 | 51.25 | 50.57 | 52.32 |
| 2 | 48.21 | 49.17 | 49.03 | 41.20 |
| 3 | 47.50 | 49.85 | 47.13 | 49.10 |
| 4 | 49.23 | 51.17 | 48.07 | 50.04 |
| 5 | 50.35 | 52.49 | 50.46 | 52.60 |
| 6 | 49.89 | 51.25 | 50.23 | 51.10 |

On a88e1fc all twelve figures are inside 47 to 53 %, against five of twelve
outside without the loop, but that commit left the loop active at the
operating point at tt and ff. On 90477a6, which fixes that, sample 2 at code
43 reads 41.20 %. Its loop started about 25 ns into the hold and its start
moved the duty from 53.9 to 41 % in the last cycles (note on the start of the
duty loop). Each run of six samples took about 1070 CPU seconds (90477a6, two
at a time), about 180 a sample, the same as without the loop. The row stays
outside CI.

duty_2g0 at ss without mismatch reads 49.84 and 50.57 % at codes 0 and 43 on
a88e1fc (49.19 and 49.23 % without the loop).
