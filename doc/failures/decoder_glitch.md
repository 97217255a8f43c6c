# Decoder and code-change timing

The code pins are static in use, but the sweeps and the step benches change
the code every two LO cycles and read the phase of the second cycle. A unit
that moves at the wrong instant, or a steering gate that half switches while
the decoder settles, leaves an offset on the summing nodes that still shows in
that cycle (see the note on the residue of a large code step). The decoder was
therefore rebuilt for short, equal delays and clean row boundaries, and the
benches now move the units near the instant where the summing waves of the old
and the new code cross.

## Decoder

Unit j = 8R + C is on bus A when R < code[5:3], or when R = code[5:3] and
C < code[2:0]. With the thermometer lines row_R = (R < code[5:3]) and
column_C = (C < code[2:0]) this is row_R + row_(R-1).column_C, so no one-hot
row line is needed and rows and columns use the same line gates.

- Each line is a complex gate on the code pins followed by an inverter that
  drives the line. Every path from a pin to a steering gate has four stages.
- The unit gate (AOI21, or NOR2 in row 0, NAND2 in row 7, an inverter in
  column 7) drives sb, and an inverter drives sa. Both run on vsteer.
- At a row boundary of a rising sweep one row line rises while all seven
  column lines fall. Row R takes row_R early, before the column lines fall,
  and row R+1 takes row_late_R, two inverters later, after they have fallen.
  Neither row then half switches.
- 574 transistors, against 604 before.

| Port | Description |
|---|---|
| vdd, vss | logic supply |
| vsteer | supply of the unit gates and sa inverters, 0.7 V to vdd |
| code0 .. code5 | code pins, code5 the MSB |
| sa0 .. sa63 | high puts unit j on bus A |
| sb0 .. sb63 | complement of sa |

Delay from the middle of the pin edge (pulse source with 40 ps edges into a
kit inv_8) to the crossing of sa and sb, decoder alone with 1 fF on each
output, schematic, vsteer = vdd unless noted (ps):

| Step | tt | ss | ff | ss, vsteer 0.75 V |
|---|---|---|---|---|
| one unit onto bus A, within a row | 184 to 233 | 280 to 351 | 135 to 173 | 292 to 353 |
| one unit onto bus A, row boundary | 172 to 197 | 270 to 307 | 122 to 143 | 287 to 324 |
| 0 to 43, mean (range) | 219 (168 to 408) | 341 (255 to 636) | 157 (121 to 297) | 306 (238 to 605) |
| 63 to 0, mean (range) | 284 (185 to 320) | 439 (284 to 491) | 206 (135 to 232) | 760 (530 to over 800) |

A unit leaves bus A later than it joins it, because sb then rises through two
series PMOS on vsteer. At vsteer = 0.75 V at ss a unit joins bus A within 20 ps
of its time at vdd, but leaves it up to 0.8 ns after the pin edge, so a step
down is not complete within one LO period there. In a large step the units of row code[5:3] wait for the
late row line, which makes the slowest moves of the 0 to 43 step. In the
rising sweeps the steering gates of units that stay put move by 40 mV at
most (row boundaries at tt), against up to 0.6 V with one shared row line.

## Bench timing

The best instant for moving the units is 116 ps after the lo_ip edge at tt,
180 ps at ss and 61 ps at ff (1.2 GHz, measured with a 43-unit step). The
code pins start to move 132 ps before the lo_ip edge (`lead` in
benches/drive.spice), one value for every corner, band and bench. A unit then
joins bus A about 95 ps after the edge at tt, 200 ps at ss and 40 ps at ff,
about 20 to 30 ps off the best instant. A sweep holds code 0 for 40 ns
(5 R.C_s at 1.0 GHz) and then changes the code every two periods. The step
benches hold the first code for 40 ns, step, and hold the new code for 40 ns.
duty_2g0 holds codes 0 and 43 for 40 ns each. Since the runs of the note on
the sweep phase against held codes, the benches that run at ss (sweep_1g2,
the step benches and duty_2g0) hold their first code for 60 ns, because at ss
the phase still moves by about 0.13 degree between 40 and 50 ns.

## Row boundaries

With one shared row line (commit ab2b6a4 sizes, first cut of this decoder),
every row-boundary code of a sweep read 0.2 to 0.4 degrees low at 1.2 GHz, tt,
and the code after it as much high. A run of the core with the steering gates
driven by pulse sources at the same instant showed no such step, and the
decoder run showed why: the sb of the row above dipped by up to 0.6 V while
the row line rose and the column lines fell, the unit nodes of those 7 units
sagged by up to 0.2 V, and the charge to restore them reached the summing
nodes after the integrator had switched. Short sweeps across a boundary (core
of commit ab2b6a4, schematic, tt) read (degrees):

| Run | code 7 | code 8 | code 31 | code 32 | code 33 |
|---|---|---|---|---|---|
| 1.2 GHz, steering from pulse sources | 62.748 | 64.310 | | | |
| 1.2 GHz, shared row line | 62.878 | 64.182 | | | |
| 1.2 GHz, early and late row lines | 62.903 | 64.347 | | | |
| 2.0 GHz, steering from pulse sources | | | 258.851 | 260.743 | 262.525 |
| 2.0 GHz, shared row line | | | 259.026 | 259.857 | 262.576 |
| 2.0 GHz, early and late row lines | | | 258.997 | 260.851 | 262.569 |

The held phase of code 7 is 62.73 and of code 8 is 64.265 degrees.

## Falling codes and other pin timings

The early and late row lines are ordered for rising codes. On a falling row
crossing the row line falls before the column lines rise, so for a moment the
units of that row are held by neither, and they half switch towards bus B and
back. Runs outside the project's benches, with falling sweeps and with the
code pins changed at other instants of the LO period, read the phase stepping
backwards at every row boundary of a falling sweep and largest steps above the
specification's 1.9 degrees, while the held codes tried still stepped within
it. The project has not run these cases itself, so no figures are given here.

The circuit stays as it is, because the code pins are static in use and the
row is stated for a sweep. The DISTIP datasheet (Static pins) names the
direction, drivers and timing of the sweeps behind the step figures. A decoder
that also orders falling crossings would need the late line to follow the
direction of the change, and none was designed.

## Results

Core of commit ab2b6a4 (bias, DAC, integrators, summer, comparator, buffer)
with this decoder and vsteer tied to vdd at the decoder instance, schematic,
one plain ngspice run for each entry, with the decks of benches/ at the corner
named and the phase measurement of measure/. The held phase is the last cycle
of a 40 ns run from the operating point with the code pins tied, in a copy of
the sweep deck. Each sweep took 320 to 420 s and each step bench 165 to 200 s
of CPU on one thread.

Held code against the sweep (sweep_1g2, degrees):

| Code | tt held | tt sweep | difference | ss held | ss sweep | difference |
|---|---|---|---|---|---|---|
| 0 | 51.749 | 51.754 | +0.005 | 158.248 | 158.241 | −0.007 |
| 8 | 64.265 | 64.338 | +0.073 | 170.535 | 170.517 | −0.018 |
| 32 | 99.963 | 100.067 | +0.104 | 206.508 | 206.650 | +0.142 |
| 63 | 140.915 | 140.951 | +0.036 | 247.516 | 247.551 | +0.035 |

| Bench | tt | ss | ff | Limit |
|---|---|---|---|---|
| sweep_1g2, largest step (deg) | 1.75 | 1.76 | 1.88 | 1.9 |
| sweep_1g0, largest step (deg) | 1.81 | | | 2.1 |
| sweep_2g0, largest step (deg) | 2.01 | | | 2.1 |
| step_hold, 0 to 43 (deg) | 3.64 | 0.150 | 1.65 | 0.14 |
| step_hold_down, 63 to 0 (deg) | 8.52 | pulse lost | 6.46 | 0.14 |
| duty_2g0, codes 0 and 43 (%) | | 52.5, 55.8 | | 47 to 53 |

The row-boundary steps of the old decoder (−5.8 and +11.2 degrees at ss, and
up to 7.4 degrees at 2.0 GHz) are gone. Codes 0, 8, 32 and 63 agree with the
held phase within 0.11 degrees at tt. At ss they agree within 0.04 degrees
except code 32, which reads 0.142 degrees high, just over a tenth of a code.
A unit moves at a row boundary 10 to 45 ps earlier than within a row, and the
31 to 32 boundary at ss is the earliest of them. The largest steps that remain
follow the static law, whose steps fall from about 1.7 to 1.0 degrees across
the quadrant (0.6 at 2.0 GHz), and not the code changes.

Two cycles after the 63 to 0 step at ss the comparator gives no output pulse,
so the measurement finds none in the measured cycle. duty_2g0 reads the same
duty as with the old decoder, because both codes are held until settled, so
its miss is static.

## Open items

- Code 32 at ss reads 0.142 degrees above its held phase. Moving the early
  row line about 20 ps later at ss would bring the boundary moves in line with
  the moves within a row, as long as the column lines still fall after it.
- The step benches cannot meet 0.14 degrees with one pin timing, as the note
  on the residue of a large code step shows.
- With vsteer on a bias rail instead of vdd, the decoder draws its switching
  charge from that rail, and units leave bus A much later at low vsteer. No
  bench was run that way.

## Held codes against the sweep, commit 161dc7c

law_1g2 (`signoff sim` at tt and ss, DAC array extracted) holds each code from
its own operating point with kit inverters in place of the decoder. Its
phases at codes 0, 8 and 32 against the sweep_1g2 phases of the CI run of the
same commit (degrees):

| Corner | Code | Held | Sweep | Sweep − held |
|---|---|---|---|---|
| tt | 0 | 70.020 | 70.035 | +0.015 |
| tt | 8 | 82.032 | 82.005 | −0.027 |
| tt | 32 | 117.995 | 117.817 | −0.178 |
| ss | 0 | 186.028 | 185.980 | −0.048 |
| ss | 8 | 198.273 | 197.967 | −0.306 |
| ss | 32 | 234.856 | 234.205 | −0.651 |

Code 63 had not been reached when this was written, and the runs were stopped.
The comparison was repeated with the decoder in place, codes held for 80 ns
and code 63 included. It is in the note on the sweep phase against held codes,
with the runs that followed the code changes cycle by cycle.
The sweep reads late against the held codes by up to 0.18 degree at tt and
0.65 at ss, more than the 0.14 degree aimed at. Part of it can be the decoder,
which the held codes leave out (up to 0.25 degree between held codes with and
without it at commit ab2b6a4). The rest is the residue of the code changes,
which decays over about four steps of a sweep, so the sweep lags a
steadily rising law. The largest steps do not come from this lag, because it
is nearly the same from one code to the next, but the agreement asked for is
not met.
