# Residue of a large code step

The step benches hold one code until the core has settled, change the code
and compare the pulse-centre phase of the second cycle after the change with
the settled phase of the new code. The own row allows 0.14 degrees, a tenth of
a code. With the core of commit ab2b6a4 no single instant for moving the units
meets that for a 43-unit step, at any corner.

## Run

We took the core without the decoder (bias, DAC, both integrators, summer,
comparator, buffer and the LO driver load, schematic) and drove the steering
gates of units 0 to 42 from a pulse source with 30 ps edges, so that all 43
units move from bus B to bus A at one known instant. Code 0 is held for 40
periods, the units move, and the phase of the second cycle after the move is
compared with the phase 40 periods later. The scratch deck was a plain
ngspice run, not a bench of the sign-off.

Phase error two cycles after the step, against the switch instant after the
lo_ip edge at the source (degrees, schematic):

| Instant (ps) | 1.2 GHz tt | 1.2 GHz ss | 1.2 GHz ff | 1.0 GHz tt | 2.0 GHz tt |
|---|---|---|---|---|---|
| 0 | +8.59 | | | | |
| 10 | | | | | +8.80 |
| 40 | | | +2.42 | | |
| 60 | +7.12 | | | | +7.94 |
| 80 | | | −2.16 | | |
| 90 | | | | −0.02 | |
| 100 | +3.28 | | | | |
| 110 | | | | | +9.62 |
| 120 | | +6.54 | −13.77 | | |
| 130 | −2.91 | | | | |
| 140 | | | | −0.57 | |
| 160 | | +3.14 | −21.13 | | no pulse |
| 164 | −11.15 | | | | |
| 200 | | −3.03 | | | |
| 240 | −20.80 | −8.91 | | | |
| 280 | −23.72 | | | | |

At 1.2 GHz the error crosses zero 116 ps after the edge at tt, 180 ps at ss
and 61 ps at ff, with a slope of 0.21, 0.15 and 0.11 degrees per ps. The
B integrator switches 136, 210 and 99 ps after the edge, so the best instant
follows the LO path, about 20 to 40 ps ahead of it. At 1.0 GHz, band 0 the
error is small and flat around 90 ps. At 2.0 GHz, band 3 we found no zero
between 10 and 110 ps, and a move at 160 ps lost an output pulse.

## Cause

Moving a unit away from the instant where the old and the new summing waves
cross leaves an offset on the summing nodes, which decays with R.C_s (about
7 ns). An offset alone would move the rising and the falling crossing by equal
and opposite amounts and leave the pulse centre in place. The comparator's
first stage, however, is AC-coupled with a low band edge of 140 to 260 MHz
(see the comparator note), so it forgets the offset within about a nanosecond.
The two edges of the measured cycle then see different offsets, and the pulse
centre moves by about 0.2 degrees per ps of timing error for 43 units, or
0.005 degrees per unit and ps.

## Consequence

- The 0 to 43 step needs its units moved within about 0.7 ps of the best
  instant, which itself moves by 120 ps between ff and ss. No decoder with one
  pin timing can do that, and a retimer on the LO would have to track the
  integrator switching to about 1 ps. The 63 to 0 step is harder still.
- A sweep moves one unit a step, so a timing error of 25 ps costs about
  0.12 degrees, and a row-boundary glitch of 7 units for 4 ps as much.
- Meeting the row needs the core to turn a summing offset into duty only, for
  example a comparator input whose memory is long against R.C_s, or a smaller
  step. Both are changes to the phase-law blocks and are not made here.

## Dropped pulse after a 63 to 0 step

With the drawn array, step_hold_down at tt (single run after commit a3910e8,
windows from the summing crossings) found no output pulse in the second cycle
after the step. The output rose at 40.14 ns, fell at 40.57 ns and stayed low
until 41.60 ns, 1.03 ns against a period of 0.83 ns, so one pulse was
dropped rather than moved. A 63 to 0 step moves the phase back by almost a
quarter period, and the offset it leaves while the units move is larger than
the swing the first stage of the comparator sees. The cause is the one above,
and the row stays open with it.

## A comparator that keeps the offset

If the comparator read sp − sn with its DC level, the offset would move the
two edges of a pulse by about equal and opposite amounts, and the pulse centre
would stay. We tried this in a scratch copy of the whole core before drawing
anything. The comparator was replaced by an ideal stand-in (a tanh of
sp − sn, three RC sections of 140 ps with re-squaring between them for about
the same delay, then the buffer), and step_hold ran at tt with the array
extracted (`signoff sim` in the scratch copy, 10 minutes).

| Comparator | Phase, second cycle after 0 to 43 (deg) | Settled phase (deg) | Error (deg) | Duty, second cycle (%) |
|---|---|---|---|---|
| As drawn (CI run of commit 02b00c2) | | | +2.34 | |
| Ideal, DC-coupled (scratch) | 88.09 | 84.72 | −3.38 | 57.1 |

The duty of the second cycle shows an offset that moves each edge by about
29 ps, which is what a 43-unit move about 21 ps from the best instant leaves.
With the offset kept, the centre still moved by 27 % of the edge shift, far
more than the 6 % that the decay over half a period explains. The moved
crossings come within reach of the slope changes at the LO edges (68 ps after
the crossing at code 43), so the two edges no longer see the same slope.

A fresh review of a built form (an NMOS pair on sp and sn, tail from ibc,
PMOS diode loads with half-size cross-coupling) found it short of headroom at
ss and ff, too slow for the 30 ps first stage, its pair offset reaching the
duty directly, and outside the comparator that the specification describes.
Its findings are in the design review (comparator input). It was not built.

## Attempts on step_hold and step_hold_down

| Attempt | Change | Run | step_hold (deg), tt / ss / ff | step_hold_down |
|---|---|---|---|---|
| 1 | First decoder, units moved in the quarter where both integrators steer alike (lead 440 ps) | whole run of commit 4408980, schematic | 31.8 to 66.9 over corners | not built |
| 2 | Four-stage decoder with equal paths, units moved 20 to 30 ps from the best instant (lead 132 ps at every corner) | CI run of commit 02b00c2, extracted | 2.34 / 2.07 / 3.76 | pulse dropped at tt and ss, 26.2 at ff |
| 3 | Comparator that keeps the summing offset (ideal stand-in, scratch) | step_hold at tt, extracted | −3.38 at tt | not run |

The later changes to the array, the summing core and the comparator moved
these figures without a change of cause. The CI run of commit 161dc7c gave
3.00, 6.15 and 2.93 degrees for step_hold at tt, ss and ff, and for
step_hold_down 22.5 at tt, 21.9 at ff and no output pulse in the second cycle
at ss.

The scan of move instants above, which is a measurement and not an attempt,
puts the best instant 61 ps after the lo_ip edge at ff and 180 ps at ss, with
0.11 to 0.21 degrees per ps around it. With the AC-coupled comparator a
43-unit move must land within about 0.7 ps of that instant, and with a
comparator that keeps the offset within about 10 ps (review finding C5). The
code is a set of static pins and the block has no control logic, so nothing
inside it can time the move against the integrators. Both rows are therefore
out of reach with this architecture and stay unmet with the figures of
attempt 2. A one-code step of the sweeps leaves about 0.12 degrees at the same
timing error, which the sweeps absorb.

## Out of CI

The two rows cost about a quarter of the CPU time of a whole CI run (CI run
of commit 54b21e9, 4760 of 18618 CPU seconds of bench runs) and cannot be met
for the cause above. Their benches stay in the sign-off configuration without
a row and run with `make step-hold` at tt, ss and ff. The item stands in the
pending list under its own key with the figures of the CI run of commit
f216d24 (3.02, 6.24 and 2.94 degrees for step_hold, and 22.5 at tt, 22.1 at ff
and no output pulse at ss for step_hold_down).
