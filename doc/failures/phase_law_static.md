# Static phase law at held codes

The static law is the phase of `out` with the code held long enough to settle,
taken at the centre of the output pulse. At 1.2 GHz, band 1, tt, the
schematic as drawn puts the largest step at 1.63 degrees (codes 1 to 2) and
the smallest at 0.79 (codes 63 to 64). The law bulges by up to 4.4 degrees
near code 48, so the low codes step fast and the top codes slowly.

We measured it with the testbench `law_1g2` (`benches/law_1g2.sp`, post
script `measure/law.tcl`). It simulates the core without the decoder, ties
every steering gate to one of two kit inverters through the code parameter,
and holds each of codes 0, 1, 2, 4, 8, 16, 24, 32, 40, 43, 48, 56, 60, 62
and 63, and code 0 of the next quadrant as code 64, for 40 ns from its own
operating point. It prints the phase, the deviation from 90 k/64, the mean
step between neighbouring listed codes, the largest of them and the bow.
The design runs below used a scratch copy of the same core, one code a run,
which also wrote sp − sn. All figures are from the schematic. Without the
decoder the core gives 51.89, 64.21, 99.72, 123.80 and 141.10 degrees at
codes 0, 8, 32, 48 and 63, where held codes with the decoder in place gave
51.76, 64.27, 99.97, 123.78 and 140.92 at commit ab2b6a4.

## Law as drawn

Run `base` (scratch, tt, 1.2 GHz, band 1):

| Code | 1 | 2 | 4 | 8 | 16 | 24 | 32 | 40 | 48 | 56 | 60 | 62 | 63 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| out, deviation (deg) | 0.15 | 0.37 | 0.63 | 1.07 | 2.13 | 2.03 | 2.83 | 3.64 | 4.40 | 3.22 | 1.89 | 1.01 | 0.61 |
| sp − sn, deviation (deg) | −0.06 | −0.04 | 0.10 | 1.04 | 4.19 | 4.69 | 3.67 | 2.42 | 1.35 | 0.59 | 0.36 | 0.20 | 0.15 |

The phase of sp − sn is the pulse centre of the differential summing
voltage after a 15 ps Gaussian smoothing, which removes the LO feedthrough
spikes and agrees with the raw crossings within 0.5 degree.

Over corners and bands (runs `base`, `base2g0`, `base1g0`, all codes of the
list):

| Corner, LO, band | Largest step (deg) | Smallest step (deg) | Bow of out (deg) | Bulge of sp − sn (deg) | out against sp − sn at code 48 (deg) |
|---|---|---|---|---|---|
| tt, 1.2 GHz, band 1 | 1.63 (codes 1 to 2) | 0.79 | 4.4 at code 48 | 4.7 at code 24 | +3.1 |
| ss, 1.2 GHz, band 1 | 1.65 (codes 32 to 40) | 0.70 | 5.5 at code 48 | 3.9 at code 24 | +6.0 |
| ff, 1.2 GHz, band 1 | 1.72 (codes 8 to 16) | 0.91 | 6.6 at code 32 | 5.7 at code 24 | +2.8 |
| tt, 2.0 GHz, band 3 | 1.89 (codes 16 to 24) | 0.50 | 12.7 at code 40 | 2.4 at code 24 | +11.4 |
| tt, 1.0 GHz, band 0 | 1.70 (codes 4 to 8) | 0.88 | 5.7 at code 24 | 5.3 at code 24 | +2.8 |

The registered testbench, whose load leaves out the second 40 fF of route
that `benches/drive.spice` adds, gave a largest step of 1.58, 1.65 and 1.72
degrees and a bow of 4.1, 5.4 and 6.7 degrees at tt, ss and ff (`signoff
sim` of `law_1g2`, about 9.5 minutes a corner on one core).

## Causes

Two effects of about the same size and of opposite shape add up to the law
above.

- Summing node. The law of sp − sn bulges by 4 to 5 degrees between codes
  16 and 32 and is straight below code 8 and above code 56. The bulge sits
  where the crossing falls within about 80 ps after the LO edge of
  integrator A. At that edge its tail (bus A) first rises, because the new
  pair gate comes up before the old one falls, and then dips by 40 to 110 mV
  as both devices share the current, with a dip that grows with the bus
  current. The charge that the bus capacitance takes and returns comes from
  the summing nodes while the crossing is near. Below code 8 the crossing
  comes before most of it, and above about code 30 after all of it.
- Comparator. Against sp − sn, `out` is 1.5 to 3 degrees early at codes 16
  to 24 and 2 to 3 degrees late at codes 48 to 56. A lagging first stage
  does this with the summing wave, whose slope changes k·3.26 ps before and
  (64 − k)·3.26 ps after the crossing, and for codes above 40 the edge of
  integrator B lands inside that lag. The bias resistors of the first stage
  also load sp and sn at the LO frequency, through the 50 fF couplings and,
  for the feedback resistor, through the gain of the stage. That leak alone
  bows sp − sn by about 1.5 degrees at code 32. The comparator part grows
  to 6 degrees at ss and to 12 degrees at 2.0 GHz, where the same lag is a
  larger share of the quarter period, and it is the larger part there.

The bulge of sp − sn is the larger part at ff, where the bow of 6.6 degrees
at code 32 is also what the rotation testbench reads at code 32.

A first-order estimate puts the bow from the leak of the summing nodes
themselves (R.C_s about 7 ns) at about 0.3 degree at code 32.

## What each change moved

Each run is the scratch core at tt, 1.2 GHz, band 1, with the changes listed
against the schematic as drawn. The largest step is the mean step between
neighbouring listed codes, which were fewer in the later runs (as few as
0, 16, 32, 48, 56, 64), so it is a lower bound on the step between single
codes. Supply is the average vdd current of the core at code 32.

| Run | Change | out at 16 / 32 / 48 / 56 (deg) | sp − sn at 16 / 32 / 48 (deg) | Largest step (deg) |
|---|---|---|---|---|
| base | as drawn | 2.13 / 2.83 / 4.40 / 3.22 | 4.19 / 3.67 / 1.35 | 1.63 |
| v1 | steering devices as cascodes, unit drains near 0.1 V | 2.09 / 2.72 / 3.81 / 2.93 | 4.30 / 3.36 / 0.78 | 1.55 |
| v2 | v1, comparator bias resistors 200 and 500 kohm | −0.11 / 7.59 / 10.15 / 5.97 | 3.60 / 1.95 / 0.00 | 1.89 |
| c1 | v1, comparator bias resistors 6.7 and 17 kohm | 6.27 / 9.03 / 6.94 / 3.74 | 5.14 / 5.15 / 1.82 | 1.80 |
| c3 | v1, comparator bias resistors 40 and 100 kohm | −0.53 / 0.75 / 4.39 / 3.58 | 4.04 / 2.80 / 0.55 | 1.63 |
| c4 | v1, comparator bias resistors 70 and 175 kohm | −1.87 / 0.72 / 5.85 / 4.22 | 3.68 / 2.31 / 0.04 | 1.73 |
| s4 | v1, restoring inverter 8u against 2u | 1.00 / 1.98 / 3.75 / 3.02 | 3.39 / 2.38 / 0.54 | 1.52 |
| s2 | v1, restoring inverter 8u against 3u | 0.22 / 1.51 / 3.66 / 2.95 | 2.73 / 2.20 / 0.45 | 1.54 |
| cx | s2, comparator bias 20 uA (first stage 80 uA a side) | 2.32 / 2.72 / 2.49 / 1.93 | 2.70 / 1.73 / 0.17 | 1.55 |
| cy | cx, comparator bias resistors 70 and 175 kohm | −0.19 / 0.33 / 2.70 / 2.23 | 2.27 / 1.05 / −0.17 | 1.55 |
| g3 | cx, comparator bias resistors 40 and 100 kohm, steering rail with unit drains near 0.17 V | 1.51 / 2.01 / 3.21 / 2.62 | 2.92 / 2.30 / 0.70 | 1.54 |
| g1 | g3 with unit drains near 0.23 V | 2.55 / 3.40 / 3.82 / 2.80 | 4.03 / 4.11 / 1.78 | 1.65 |
| h2 | restoring inverter 8u against 3u, triode steering | 1.29 / 3.16 / 4.91 / 3.63 | 4.05 / 5.28 / 2.84 | 1.55 |
| h1 | h2, comparator as in g3 | 2.27 / 3.57 / 4.07 / 2.91 | 3.56 / 4.32 / 2.14 | 1.58 |

Supply at code 32 was 1.34 mA for h2 and 1.51 to 1.55 mA for the runs with
the 20 uA comparator bias. At ss, g1 gave a largest step of 1.72 degrees
between codes 32 and 40, with `out` 6.1 degrees off at code 48, and g3 gave
1.71 degrees there, with `out` within 0.7 degree of the law as drawn at
every listed code and a bulge of sp − sn of 5.9 degrees at code 24.

What the table shows:

- Steering devices working as saturated cascodes take the unit nodes off the
  buses and cut the bulge of sp − sn by 1 to 3 degrees (s2 against h2, g3
  against h1), but only at tt and while the unit drains sit low. With them
  at 0.23 V (g1) the bulge came back, and at ss it was larger than as
  drawn (g3). See the caveat on the stand-in driver below.
- The skew of the second restoring inverter moves the crossover, and with it
  the size and sign of the tail excursion. 8u against 3u suits the cascoded
  buses; with triode steering it lifts the bulge of sp − sn instead (h2).
- The comparator bias resistors set a trade between the leak of the summing
  nodes (small resistors, c1) and the exposed lag of the first stage (large
  resistors, v2). 20 and 50 kohm as drawn and 40 and 100 kohm are close to
  the best we found. Four times the first-stage current cut the late error
  at code 48 by about 1 degree (cx against s2) for 0.2 mA.

## Cascoded steering and its rail

An AC run of the DAC alone at 1.2 GHz, with bus B held at 0.6 V and all 64
units on it (tt, schematic), gave 133 fF on the bus with triode steering and
66 fF with cascoded steering, the same for vsteer from 0.68 to 0.9 V. The
bus capacitance is then the drains of its 64 steering devices and no longer
grows with the units on the bus.

The steering rail must hold the unit drains at or above about 0.17 V. Below
that the unit sources leave saturation, and the threshold spread of the
0.5u x 0.13u steering devices (about 15 mV) reaches the unit currents. A DC
run of the DAC with the new bias and its buses held at 0.4 V (three fixed
seeds, tt mismatch models, schematic) gave:

| Unit drain (V) | Corner, band | sigma/mean of 64 units (%) |
|---|---|---|
| 0.10 to 0.12 | tt, band 1 | 3.5 to 4.4 |
| 0.17 to 0.23 | tt, bands 0, 1, 3 | 1.8 to 2.2 |
| 0.16 to 0.21 | ss, bands 1, 3 | 2.0 to 2.4 |
| 0.07 to 0.12 | ff, bands 1, 3 | 4.3 to 7.4 |

Triode steering gives 1.6 to 1.8 % in the same run, against the budget of
3 %. The rail we tried (32 uA from the iref mirror into eight steering
devices on 4.5 kohm of rhigh, the DAC diode cascoded by sixteen steering
devices) put the unit drains at 0.17 V at tt, 0.17 to 0.22 V at ss and 0.09
to 0.15 V at ff, because the resistor and the temperature move the level.
It also leaves little room at ss, 1.08 V, −40 C, band 3: the bus sits at
0.39 V, 0.22 V above the unit drains before a crossover dip of up to
0.1 V, and the PMOS leg feeding the rail drops into triode with vsteer at
0.88 V.

The stand-in driver of the testbench is one kit inverter for all the gates
at one level, so with cascoded steering its output moves with the buses,
where the decoder gives each gate its own driver. This may be part of the
difference between g1 and g3. No run with cascoded steering and the decoder
in place was made.

So the cascoded steering stays out of the design for now, and
`circuits/distip.spice` feeds the decoder's vsteer from vdd. The steering
devices then work as triode switches, as before.

## Open

- A rail that holds the unit drains between 0.17 and 0.2 V over corners and
  bands, for example with the resistor set by the band decode and the level
  taken from a replica of the unit at its own current, and then the reason
  why a higher drain level brings the bulge back.
- A faster comparator first stage. The time constant of 30 ps at ss in the
  step budget of the DISTIP architecture (Budgets) is not reached, and the
  late error of `out` at codes 48 to 56 grows to 6 degrees at ss and 11
  degrees at 2.0 GHz.
- Not run: 1.0 and 2.0 GHz and the ff corner for the changed circuits, and
  any change with the decoder in place.
