# Start of the duty loop

The duty loop (note on the duty-correction loop) integrates the error between
the averaged output and a vdd divider, and steers a current between the two
first-stage gates of the comparator. Every bench starts from a DC operating
point with the LO static, and getting the loop through that point and into
regulation within the 32 ns holds took most of the work on it. The runs below
are scratch decks of the comparator, the loop and the buffer driving the PA LO
driver, with the summing nodes modelled as in the comparator block testbench
(275 fF and 20 kohm each, driven with the wave of the code), at ss, 2.0 GHz,
in the work tree of duty-loop. Duty figures are per cycle, read at vdd/2.

## Causes and fixes

- The first cut had no idle state, and its operating point did not converge.
  With the LO static, the AC-coupled comparator rests at its trip point, where
  its DC gain is several thousand, so the loop closes through it with a gain
  far above that of the running loop, and gmin stepping, source stepping and
  the transient operating point all failed. Cutting the loop outputs from the
  gates made the same deck converge. The fix is an activity detector, a
  charge pump on out, which leaves the integrator held at the set point and
  the correction currents away from the gates until out toggles.
- Turning the amplifier tail on when out started toggling kicked avg2 by about
  20 mV through the channel charge of the input pair, and the integrator took
  the kick as a duty error (duty 46.8 % at 18 ns against 49 % before, code 0,
  nominal). The amplifier now runs all the time and is cut from the
  integrator behind its cascodes.
- Left open while idle, the pull-up side of the amplifier rose to its tail,
  and xmpb's channel charge pulled ref by 30 to 45 mV as it left the triode
  region (integrator moved 55 mV, duty 43.9 % at code 0, nominal). Dummy diodes
  now hold both sides near their running levels.
- With one slow gate signal the path switch and its dummy were both open for
  about 1 ns, and the same kick returned. A chain of five inverters now orders
  the switches so that each path connects before its dummy lets go.
- The window of the integrator was first made from a bias current times a
  resistor. The copy of the comparator bias that sets that current has a
  threshold sigma of 15 mV, and the window moved by 0.1 V between samples, so
  in some samples the integrator sat on a limit and the loop stopped short
  (sample 5 at 48.1 %, sensed error -24 mV, the limiting cascode in triode).
  The window is now a set of taps on a vdd divider.
- 40 kohm units in the sense divider carry about 3 fF each to the substrate,
  and the string made a tail of about 4 ns that was still 30 mV off when the
  loop started. The units are now 8 to 20 kohm.
- With a 6 uA amplifier tail the integrator slewed at 20 mV/ns and overshot to
  57 to 66 % after starting on a large error. The tail is now 2 uA, and the
  input pair runs in weak inversion, so its gm stayed about the same.
- downin was held at vlow while idle, and xmdown then drew 6 uA from vcentre
  through the park switch. vcentre recovered when the loop started and moved
  the duty up by 2 to 3 % in every sample. downin is now held at vcentre.

## Operating point in mismatch samples

After the idle state was added, the operating point still failed in three of
eight mismatch samples (seeds 2, 4 and 8 with one set of sizes, 1, 3, 5 and 8
after another change), with singular matrices at resistor and noise nodes and
NaN in every node. These attempts were run on the operating point alone, at ss:

| Attempt | Failed samples of 8 |
|---|---|
| Sense and reference strings cut from 42 to 19 rhigh | 4 |
| Sparse in place of KLU | 3 |
| Activity detector removed (pump, its mirror and active held low) | 0 |
| Pump node given a 0.5 uA bias, as it had only subthreshold currents at rest | 3 of 8, and 3 of 16 with both codes |
| rshunt = 1e9 in the options (1 Gohm from every node to ground) | 0 of 16 |

The detector is needed, so the options of signoff/distip.toml now carry
rshunt = 1e9. This is a setting of the simulator, not a part of the circuit,
and the figures of the other benches have not been compared with and without
it.

## What is left

The loop starts 3 to 4 ns after out starts toggling, when the sense filter is
still settling from the rail that out held at the operating point. In the core
without the decoder that start moves the duty by 3 to 5 % (downward when out
rested high) before the loop pulls it back, and at 31 ns the loop is still
settling (duty_core_2g0 at ss with six samples: 47.50 to 52.49 %, see the note
on the duty cycle with mismatch).
