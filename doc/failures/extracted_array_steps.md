# Larger steps with the drawn DAC array

With the DAC unit array drawn and extracted (capacitance only), the whole
`signoff run` of commit a3910e8 gave a largest step of 2.05 degrees at tt and
2.14 at ss for sweep_1g2, 2.15 for sweep_1g0 and 2.81 for sweep_2g0. The same
benches with the schematic array gave 1.75, 1.76, 1.81 and 2.01. At tt the
steps into codes 7 to 13 alternated (1.17, 1.78, 1.08, 1.78, 2.05, 1.93,
1.14 degrees), and the units are placed in point-symmetric pairs, so
something that differs between the two places of a pair was suspected.

## Cause

The steering gate lines are the cause, in two ways. A heavy line delays the
move of its unit, and the phase error of a code grows steeply once the move
comes late in the LO period. A line that swings beside the line of another
unit disturbs that unit while the code changes. The bus capacitance raises the
static law by about 0.2 degree a step at low codes, and it makes no pattern.

In the layout of commit 0b8eb90 every unit ran its sa and sb lines on two
neighbouring metal3 tracks down to the bottom edge, so a line was as long as
the row of its unit was high. The extraction gave 7.4 fF on sa for a unit in
row 0 and 24 fF for one in row 7, 4 to 12 fF between the sa and sb of the
same unit, and up to 10.4 fF between the lines of two units (sa7 and sb53).
The two units of a pair sit in rows r and 7 − r, so every pair had one fast
and one slow unit. The decoder output stage was sized for a 2 fF route
estimate.

### Held codes

A copy of law_1g2 with codes 6 to 14 (`signoff sim`, tt, 1.2 GHz, band 1,
layout of commit 0b8eb90) holds each code 40 ns from its own operating
point. Steps into each code (degrees):

| Code | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|
| schematic array | 1.40 | 1.37 | 1.45 | 1.40 | 1.41 | 1.49 | 1.50 | 1.49 |
| extracted array | 1.63 | 1.58 | 1.62 | 1.69 | 1.66 | 1.77 | 1.64 | 1.58 |

The extracted law is smooth, so the pair pattern of the sweep is dynamic. The
held steps are 0.15 to 0.28 degree larger than with the schematic array,
which is the bow from the 105 fF on each bus.

### Short sweeps without parts of the extraction

Each run below is the sweep_1g2 deck cut after code 15, plain ngspice at tt,
with the extracted netlist of attempt 1 (every gate line 26 fF) and one part
of it changed. Steps into each code (degrees):

| Run | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|
| attempt 1 as extracted (whole sweep) | 0.12 | 2.00 | 0.28 | 2.17 | 2.48 | 2.24 | 0.10 | 2.05 |
| every capacitor of the gate lines removed | 1.60 | 1.48 | 1.67 | 1.72 | 1.67 | 1.74 | 1.63 | 1.62 |
| every capacitor of the buses removed | 0.50 | 1.15 | 0.69 | 1.83 | 2.37 | 1.37 | 0.44 | 1.74 |
| gate-to-gate coupling moved to vss | 0.10 | 2.03 | 0.16 | 2.26 | 2.49 | 2.25 | 0.00 | 2.14 |

Without the gate line capacitance the sweep agrees with the held extracted
law within 0.1 degree. Removing the bus capacitance leaves the pattern, and so
does turning the coupling between gate lines into load, so with lines of
26 fF the pattern comes from the load and not from crosstalk between lines.

### Decoder timing

The decoder alone (tt, the code pins driven as in the sweep, each output
loaded by one steering device and an ideal capacitor, scratch deck) gives the
instant at which sa rises through 0.9 V, codes 1 to 10, after the lo_ip edge:

| Line load | Decoder | sb falls through 0.9 V (ps) | sa rises through 0.9 V (ps) |
|---|---|---|---|
| none (schematic array) | as drawn | 47 to 84 | 100 to 141 |
| 8.3 fF | as drawn | 57 to 95 | 153 to 194 |
| 8.3 fF | unit gate 1.2/2.4 um, sa inverter 1.6/4.0 um, line inverters 1.5 times | 64 to 90 (mean 77) | 139 to 178 |
| 8.3 fF | every stage twice as wide, code gates as drawn | mean 90 | 139 to 186 |
| 8.3 fF | every stage twice as wide | mean 98 | 130 to 194 |

In the run with the gate-to-gate coupling moved to vss, sa rose through 0.9 V
221 to 287 ps after the lo_ip edge at codes 7 to 14, against 100 to 137 ps
with the gate line capacitance removed. The steps into codes 7, 9 and 13 came
out 1.5 to 1.6 degrees below the held steps, with sa at 258 to 287 ps, and the
error decayed over the next three codes. Codes 10 and 11 moved at 262 to
267 ps and lost less, so the error is not a plain function of that instant.
The quarter edge of the LO comes 208 ps after the lo_ip edge, and the note on
decoder timing puts the best instant for a move at 116 ps at tt.

## Attempts

All sweeps are sweep_1g2 at 1.2 GHz, band 1, with the array extracted.

1. Gate lines of equal length (commit 649ae6f). The sa tracks of a column
   were moved left of all sb tracks, so a unit's own lines no longer run side
   by side, and every line was drawn up to the top unit row. Every line came
   to 25.6 to 26.3 fF, with 1 fF between a unit's own sa and sb, and each bus
   to 111 fF. The sweep at tt gave a largest step of 2.48 degrees (code 11),
   and steps of 0.10 to 0.28 degree into codes 7, 9 and 13 and negative steps
   into codes 31, 47, 51 and 63. Equal but heavy loads made the pattern three
   times larger, which pointed at the delay and not at the difference.
2. Short gate lines to the nearer edge (commit 043658b). Units in rows 0 to 3
   take their lines to the bottom edge and those in rows 4 to 7 to the top
   edge, on alternate tracks, so lines of one half are 0.9 um apart. Every
   line is 45.21 um long, the outer tracks are lengthened until their load
   matches, and every line is 7.6 to 8.7 fF. The channel grew by one track and
   the cell to 142.9 x 87.7 um. Bus A carries 108.7 fF and bus B 106.8 fF.
   The sweep at tt gave 2.02 degrees (code 11), with steps into codes 6 to 14
   of 1.21, 1.82, 1.26, 1.37, 1.78, 2.02, 1.69, 1.50 and 1.61. The pattern is
   smaller but still there.
3. Shielded gate lines (commit e752ee3, taken back in 78a7457 and drawn again
   in 74af533). Vss shields fill every gate track where its own line is
   absent, and tracks 2 and 19 are shields over the whole height. The coupling
   from a line to the lines of other units fell to 0.6 to 1.3 fF, but every
   line rose to 17.8 to 18.9 fF and the buses to 116.5 and 113.6 fF. The cell
   grew to 147.4 x 87.7 um. It was first set aside because the short sweeps
   of attempt 1 had shown no effect of crosstalk there. After attempt 4 a
   short sweep to code 15 (tt, the attempt 2 deck with this extraction) gave
   steps into codes 6 to 14 of 1.39, 1.88, 1.50, 1.56, 1.85, 1.71, 1.66, 1.73
   and 1.63, within 0.19 degree of the held codes of attempt 2 (next
   section). With 8 fF lines the delay is small and the coupling of 2.4 fF
   between the lines of neighbouring units is what remains.
   The whole sweep_1g2 at tt (`signoff sim`, extracted) gave a largest step
   of 1.88 degrees (code 7) against the limit of 1.9, then 1.85 (code 2) and
   1.85 (code 10), a smallest step of 0.85 (code 61) and no negative step.
   At ss the deck of sweep_1g2 (run from a scratch configuration, extracted)
   gave 1.96 degrees (code 7), then 1.91 (code 3) and 1.88 (code 2), against
   2.14 before.
4. Decoder output stage for the drawn load, on the layout of attempt 2. The
   unit gates were widened to 1.2/2.4 um, the sa inverters to 1.6/4.0 um and
   the row and column line inverters by half, which moves sa 17 ps earlier in
   the decoder run above. The sweep at tt gave 2.04 degrees (code 11), with
   steps into codes 6 to 14 of 1.22, 1.81, 1.28, 1.33, 1.79, 2.04, 1.68, 1.50
   and 1.61, the same as attempt 2. The decoder change was not kept.

## Sweep against held codes

Held codes with the layout of attempt 2 (copy of law_1g2, codes 6 to 14,
`signoff sim`, tt, extracted) against the sweeps of attempts 2 and 4 and a
short sweep of attempt 2 with the code pins moved 50 ps earlier (lead of
182 ps in a scratch copy of the deck), sweep minus held (degrees):

| Run | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|---|
| held phase | 57.93 | 59.57 | 61.15 | 62.77 | 64.46 | 66.12 | 67.90 | 69.53 | 71.14 |
| attempt 2 | −0.21 | −0.02 | −0.34 | −0.59 | −0.50 | −0.14 | −0.23 | −0.37 | −0.37 |
| attempt 4 | −0.20 | −0.02 | −0.32 | −0.62 | −0.52 | −0.14 | −0.24 | −0.38 | −0.37 |
| attempt 2, pins 50 ps earlier | −0.03 | +0.05 | −0.32 | −0.43 | −0.38 | −0.04 | −0.15 | −0.26 | −0.23 |
| attempt 3, short sweep | −0.19 | +0.05 | −0.03 | −0.09 | +0.07 | +0.12 | −0.00 | +0.09 | +0.11 |

With the unshielded lines of attempt 2 the sweep lags the held codes by up to
0.62 degree. Moving the units 50 ps earlier lowers the whole error by about
0.15 degree but leaves its shape, so it is not the lateness. With the shields
of attempt 3 every code but 6 agrees within 0.14 degree, and the whole sweep
gives the same phases at these codes as the short one. The held codes were
not rerun with the shields, whose buses carry 8 fF more.

## Fix

The layout of attempt 3 is kept (commit 74af533). Every gate line is 45.21 um
long, runs to the nearer edge and has a vss shield or a line of the other half
on either side, so every unit sees the same load of about 18 fF and less than
1.3 fF of coupling to other units. The decoder is unchanged. The layout note
gives the floorplan, the ports and the checks.

| Run (sweep_1g2, extracted) | tt | ss |
|---|---|---|
| commit a3910e8, whole signoff run | 2.05 | 2.14 |
| attempt 3, `signoff sim` | 1.88 (code 7) | 1.96 (code 7) |

## Open

- step_1g2 is still missed at ss (1.96 degrees against 1.9). sweep_1g2 at ff
  and sweep_1g0 and sweep_2g0 at any corner were not run with the shielded
  lines.
- The largest steps (codes 2, 7 and 10 at tt) are within 0.03 degree of the
  limit. The held steps with the drawn buses are about 0.2 degree larger than
  with the schematic array, so the bus capacitance (about 115 fF a bus, 25 fF
  of it between the buses) is the next thing to cut.
- The sweep and the held codes were compared at codes 6 to 14 only, with held
  codes of the attempt 2 layout.
- The heavier gate lines (18 fF against the 2 fF estimate) move each unit
  later than the decoder note assumes. The step benches, which move 43 units
  at once, were not rerun.

## Whole run

With the shielded gate lines, the wider common-mode window, the four-stage
buffer and the comparator first stage at eight times ibc, the CI run of
commit 161dc7c gave a largest step of 1.77 degrees at tt, 1.81 at ss and
1.93 at ff (code 7) for sweep_1g2, 1.94 for sweep_1g0 and 2.29 for
sweep_2g0. The step into code 7 at ff is the one left over the limit, in the
codes whose moves the gate lines delay most.

