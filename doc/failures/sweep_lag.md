# Sweep phase against held codes

The sweeps read each code in the second cycle after it is applied. We aimed
for that phase to be the settled phase of the code, within 0.14 degree (a
tenth of a code) at tt and ss, at codes 0, 8, 32 and 63. It is not. The sweep
reads low by up to 0.55 degree at tt and 0.71 at ss, by an amount that grows
with the code. Steps between neighbouring codes are hardly affected, because
the lag changes slowly along the sweep.

## Held codes

The bench hold_1g2 holds one code from the operating point for 80 ns, through
the code pins, the kit inverters and the decoder, as in the sweeps, and reads
the last cycle. It is run with `signoff sim signoff/distip.toml hold_1g2
--corner tt,ss --at code=0,8,32,63`. The sweep figures are from the CI run of
commit 161dc7c. The circuits have not changed since. Both are on the extracted
array (degrees):

| Corner | Code | Held | Sweep | Sweep − held |
|---|---|---|---|---|
| tt | 0 | 70.041 | 70.035 | −0.006 |
| tt | 8 | 82.048 | 82.005 | −0.043 |
| tt | 32 | 118.010 | 117.817 | −0.193 |
| tt | 63 | 159.558 | 159.008 | −0.550 |
| ss | 0 | 185.914 | 185.980 | +0.066 |
| ss | 8 | 198.166 | 197.967 | −0.199 |
| ss | 32 | 234.744 | 234.205 | −0.539 |
| ss | 63 | 275.395 | 274.681 | −0.714 |

At ss the phase still moves after 40 ns from the operating point. A run of
code 63 held for 160 ns read 275.526 at 40 ns and 275.395 from 50 ns on, so
the bench holds for 80 ns. The sweep held code 0 for 40 ns, and at ss its
first code read 0.066 degree off the settled phase. With code 0 held for
60 ns (sweep_1g2 at ss, `--at hold=60n`) code 0 reads 185.914, the held phase,
the first three steps grow by 0.01 to 0.03 degree (the largest step from
1.813 to 1.825 at code 3), and every code from 8 on reads within 0.003 degree
of the 40 ns run. sweep_1g2, step_hold, step_hold_down and duty_2g0, the
benches that run at ss, now hold their first code for 60 ns. The first held-code
comparison, in the decoder note, used 40 ns and no decoder. Its figures at tt
agree with the table above within 0.02 degree, and at ss within 0.13.

## Settling after the last code change

We froze the code at 32 or 63 in a scratch copy of the sweep deck (the code
pins as piecewise-linear sources with the same edges and timing) and read
every cycle after the last change. Cycle 1 is the one in which the units move,
and cycle 2 is the one the sweep reads (degrees):

| Cycle | tt, code 32 | tt, code 63 | ss, code 32 | ss, code 63 |
|---|---|---|---|---|
| 1 | 116.320 | 158.296 | 233.231 | 274.519 |
| 2 | 117.817 | 159.008 | 234.239 | 274.687 |
| 3 | 117.959 | 159.407 | 234.569 | 275.073 |
| 4 | 117.981 | 159.432 | 234.687 | 275.150 |
| 6 | 117.993 | 159.503 | 234.748 | 275.273 |
| 8 | 117.998 | 159.532 | 234.752 | 275.346 |
| 12 | 118.005 | 159.561 | 234.749 | 275.404 |
| 24 | 118.010 | 159.572 | 234.745 | 275.399 |
| 70 | 118.010 | 159.597 | 234.745 | 275.395 |

- The frozen sweeps end on the held phase (within 0.04 degree; code 63 at tt
  wanders by about ±0.03 degree from cycle to cycle).
- Most of the deficit goes within one or two cycles. It falls by a factor of
  two to four from cycle 2 to cycle 3. The note on the residue of a large code
  step puts so fast a decay down to the AC-coupled comparator input, which
  forgets a summing offset within about 1 ns. Attempt 3 below bears that out
  at code 32 but not at code 63.
- At code 63 a slower part follows, about 0.2 degree at tt and 0.3 at ss,
  which settles over about ten cycles. At code 63 bus B carries one unit
  besides its keep-alive source of five, and a bus node with so little
  current settles slowly after a unit leaves it. That cause is likely but not
  confirmed, because these runs did not save the bus nodes.
- The deficit of one step, read as the difference of the frozen deficits two
  cycles apart, is about 0.16 degree at code 32 at tt, 14 % of the step.

## Attempts

| Attempt | Change | Run | Worst sweep − held, tt | Worst sweep − held, ss |
|---|---|---|---|---|
| 1 | Four-stage decoder with early and late row lines, lead 132 ps | decoder note, core of commit ab2b6a4, schematic array | +0.104 (code 32) | +0.142 (code 32) |
| 2 | Pin timing: lead 100 ps and 164 ps in place of 132 ps | sweep_1g2, `--at lead=100p,164p`, extracted | −0.55 and −0.61 (code 63) | −0.73 and −0.41 (code 63) |
| 3 | Comparator bias resistors at half and at twice their values (rhigh 6/15 um and 24/60 um long, against 12/30 um) | scratch copies, sweep_1g2 at tt and ss, hold_1g2 at tt, extracted | −0.54 and −0.60 (code 63) | not held |

Attempt 2 in full (sweep − held, degrees):

| Lead | tt, 8 | tt, 32 | tt, 63 | ss, 8 | ss, 32 | ss, 63 | Largest step tt / ss |
|---|---|---|---|---|---|---|---|
| 100 ps | −0.121 | −0.219 | −0.549 | −0.222 | −0.547 | −0.728 | 1.76 / 1.82 |
| 132 ps (CI) | −0.043 | −0.193 | −0.550 | −0.199 | −0.539 | −0.714 | 1.77 / 1.81 |
| 164 ps | −0.048 | −0.264 | −0.606 | −0.003 | −0.144 | −0.414 | 1.75 / 1.82 |

Moving the units 32 ps earlier helps at ss, where the decoder is slow, and
costs a little at tt. The lag at code 63 at tt does not follow the pin timing,
so no single lead brings both corners within 0.14 degree, and the lead stays
at 132 ps, the value that every bench of the sign-off was run with.

Attempt 3 in full, at tt (sweep − held, degrees). The sweeps at ss were run but
not compared, because held codes at ss were not run for these copies:

| Bias resistors | Code 0 | Code 32 | Code 63 | Largest step tt / ss |
|---|---|---|---|---|
| about 20 and 50 kohm | −0.023 | −0.233 | −0.539 | 1.95 / 1.88 |
| 40 and 100 kohm (as built) | −0.006 | −0.193 | −0.550 | 1.77 / 1.81 |
| about 80 and 200 kohm | +0.070 | −0.064 | −0.604 | 1.80 / 1.81 |

A longer memory of the comparator input cuts the lag at code 32 to a third and
leaves code 63 where it was. Both copies raise the largest step, so the resistors
stay as built.

## Where the units move against the summing crossing

A short run at tt (held code from the operating point, one step at 10 ns, the
steering gates and summing nodes saved, scratch deck) shows where the moved
unit switches against the last falling zero crossing of sp − sn before it,
both read after the lo_ip crossing at the core (ps). The core had run 10 ns
from the operating point, so its phase was not yet settled:

| Step | Unit moves | sp − sn crosses |
|---|---|---|
| 7 to 8 | 131 | −72 |
| 31 to 32 | 106 | 9 |
| 62 to 63 | 114 | 103 |

The units move within 25 ps of each other at every code, as designed, but the
summing crossing follows the code through the quadrant, and at code 63 the
unit moves 11 ps after it. The lag grows as the two come together, which is
consistent with the cycle-2 deficit of the table above, though this run does
not prove that it is the cause.

## Outcome

The aim is not met after three recorded attempts, and it stands in
signoff/pending as sweep_settling with its best figures. The largest-step rows
are taken from the same sweeps. The lag grows by 0.36 degree over the 31 codes
from 32 to 63 at tt, about 0.01 degree a code on average, which the step rows
absorb. How it is spread over those codes was not measured. The
model-agreement row of the specification compares the model with the sweep at 0.7 degree, against which
the present lag of 0.55 degree at tt is within reach.
