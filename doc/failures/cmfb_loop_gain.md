# CMFB loop gain read with voltage injection alone

The cmfb testbench breaks the common-mode loop between the CMFB amplifier's
diode node (cmfb_out, about 3 kohm) and the gates of the CMFB loads (cmfb_in,
about 0.9 pF). It used to inject a voltage there and read
-v(cmfb_out)/v(cmfb_in). That ratio is the loop gain only when the node that
drives the break has a much lower impedance than the node it drives. Near the
36 MHz crossover the gates are about 5 kohm, comparable with the diode node,
so the figure was too high. Above a few hundred MHz the gates load the diode
node far more, and the ratio rose above 0 dB again with positive phase, which
the bench did not read because it took only the first crossover.

## Fix

The testbench now uses Tian's method. A zero-volt source in series with the break
and a current source into cmfb_in inject in turn, in two .ac runs of one deck,
and the return ratio is

    T = -1 / (1 - 1/(2 (Iv Vi - Vv Ii) + Vv + Ii))

where Vv and Iv are the voltage at cmfb_in and the current in the series source
with the voltage injection, and Vi and Ii the same with the current injection.
The deck was checked on a scratch loop whose loop gain is known in closed
form: a 10 mS transconductor into 3 kohm and 0.2 pF at the break, driving
10 ohm and 5 kohm with 1 pF. It agreed to rounding (1e-13) in magnitude and
phase from 1 MHz to 10 GHz. Voltage injection alone gave 30.5 against 18.7 at
low frequency on the same loop.

The deck reads every unity crossing of |T| over 1 MHz to 20 GHz and prints
the smallest margin (the distance of the loop phase from ±180 degrees) as
phase_margin_deg. It prints the first crossing as crossover_hz, the worst one
as worst_crossing_hz and their number as crossings.

## Results

`signoff sim` of cmfb and cmfb_step on commit a988d89 (DAC array extracted,
other blocks schematic). The voltage-injection figures and the closed-loop
common-mode impedance come from scratch copies of the same cmfb decks.

| Corner | Loop gain at 1 MHz (dB) | Crossover (MHz) | Crossings | Phase margin (deg) | Voltage injection alone (deg) |
|---|---|---|---|---|---|
| tt | 16.3 | 37.4 | 1 | 82.0 | 114.4 |
| ss | 16.8 | 38.8 | 1 | 79.6 | 108.3 |
| ff | 14.7 | 35.3 | 1 | 86.7 | 122.6 |

|T| stays below -23 dB from 0.34 to 20 GHz at every corner, so the loop has a
single crossing. The rise seen before was an error of the voltage injection.
The margin is above the 45 degrees of the stability row at every corner with
no change to the loop. The crossed corners give 80.9 to 87.5 degrees (crossed-corner note).

## Against the common-mode step

The step bench adds 15 uA to each summing node with the LO running and reads
the common mode once a cycle. With about 80 degrees of margin the loop should
add almost no peaking, and the common mode should follow the closed-loop
common-mode impedance, a first-order roll-off. The scratch ac runs with the
loop closed and an equal current into both nodes gave:

| Corner | Closed-loop impedance (kohm) | Its -3 dB point (MHz) | Peaking (dB) | Time constant (ns) |
|---|---|---|---|---|
| tt | 2.20 | 115 | 0.4 | 1.38 |
| ss | 2.00 | 125 | 1.2 | 1.27 |
| ff | 2.34 | 109 | 0.0 | 1.46 |

The -3 dB point lies above the loop crossover because above the crossover the
summing capacitance alone holds the common mode. With 15 uA this predicts, and
the step bench shows:

| Corner | Shift, predicted (mV) | Shift, cmfb_step (mV) | First sample after the step, predicted (mV) | cmfb_step peak (mV) | Settling to 5 mV, predicted (ns) | cmfb_step (ns) |
|---|---|---|---|---|---|---|
| tt | -33.0 | -35.3 | 19.3 | 17.1 | 2.7 | 2.5 |
| ss | -29.9 | -15.6 | 8.1 | 2.4 | 1.4 | 0 |
| ff | -35.1 | -39.2 | 22.2 | 20.2 | 3.0 | 4.2 |

The prediction uses the bench's own shift and a single time constant. The
bench samples once a cycle (0.83 ns) and reports the last sample still more
than 5 mV away, so the true settling time lies up to one cycle after its
figure.

- At tt the step agrees with the prediction in shift, first deviation and
  settling.
- At ff the shift and first deviation agree, and the step settles one to two
  cycles later than a single time constant predicts.
- At ss the running circuit holds the common mode about twice as stiffly as
  the frozen DC point of the ac bench, and is within 5 mV at the first sample.
  We have not traced this difference.

None of the three rings or takes more than five cycles to settle, as a loop
with little margin would, and both step rows are met with a wide margin
(16.7 ns and 50 mV).
