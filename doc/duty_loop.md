# Duty-correction loop

The offsets of the comparator and the buffer set the output duty cycle, and
with mismatch they spread it by about 2 % rms at ss and 2.0 GHz (note on the
duty cycle with mismatch). The duty loop in `circuits/distip_dutyloop.spice`
(subcircuit `distip_dutyloop`) measures the duty of out, the node the PA LO
driver sees, and cancels the error with a differential current into the two
first-stage NMOS gates of the comparator (`gaten_sp`, `gaten_sn`), which are
biased from ibc through 40 kohm each. A current into a gate shifts that side's
bias and moves the rising and falling crossings in opposite directions, so it
changes the duty and, to first order, not the phase.

## Design

- **Sense.** out is low-passed in two RC sections (8 kohm and 75 fF, then 8
  kohm and the amplifier's input gate) and divided to 0.4 vdd at 50 % duty. A
  second divider of the same resistor type gives 0.4 vdd from vdd. The set
  point is therefore a ratio of rhigh units, and the buffer's own offsets are
  inside the loop.
- **Integrator.** A PMOS pair in weak inversion (2 uA tail) with an NMOS
  mirror drives a 330 fF MIM capacitor through 15 kohm, which places a zero
  near 30 MHz for damping. Two NMOS cascodes in the output paths stop the
  integrator about 0.11 vdd either side of the set point, just outside the
  range of the correction pair.
- **Correction pair.** A PMOS pair with a 1 uA tail compares the integrator
  with the set point vcentre and steers the current between the two gates.
  0.5 uA is taken from each gate by NMOS sinks, so the common mode of the
  gates does not move and the correction is at most 0.5 uA either way.
- **Idle state.** With the LO static the comparator rests at its trip point,
  and the loop would close through the comparator's DC gain. Until out
  toggles, the integrator is held at vcentre, the amplifier outputs are held
  near their running levels by dummy diodes, and the correction currents go
  to ibc instead of the gates. A charge pump on out detects the toggling, and
  a chain of five inverters switches each path on before its dummy lets go.
  The note on the start of the duty loop gives the reasons.

The levels vcentre, vhigh and vlow are taps of a vdd divider, and each
cascode's gate comes from a replica diode at its tap, so the limits follow the
process. 
## Hand design

Sensitivity of the duty to a current into the gates, from a replay of the
comparator and buffer with the summing nodes modelled as in the comparator
block testbench (2.0 GHz, code 0, schematic, 0.5 uA into one gate and out of
the other, work tree of duty-loop):

| Corner | No current (%) | +0.5 uA (%) | -0.5 uA (%) | Sensitivity (% per uA) | Range of the pair (%) |
|---|---|---|---|---|---|
| ss | 49.28 | 58.54 | 40.15 | 18.4 | ±9.2 |
| tt | 49.58 | 55.11 | 44.24 | 10.9 | ±5.4 |
| ff | 49.75 | 53.05 | 46.64 | 6.4 | ±3.2 |

The spread with mismatch is 2.1 % rms at ss, so the range at ss covers about
4 sigma. It shrinks at ff with the sensitivity, as do the first-stage offsets
that it corrects.

Loop gain. The sense gives 0.8 vdd per unit duty, 8.6 mV per % at 1.08 V. In
the replay at ss a 16 mV move of the integrator moved the duty by 1.2 %, so
the gain from the integrator back to the amplifier input is about 0.65 at code
0. A DC scratch bench of the loop alone at ss, with the integrator held at
0.40 and 0.45 V, gives the amplifier 19.4 uS and an input offset of 0.18 and
0.33 mV, so its DC gain is about 330 and the loop's about 210. With 330 fF the
crossover is near 6 MHz at ss and code 0, higher at code 43, whose smaller
summing wave makes the duty more sensitive, and lower at tt and ff. That is
below the 15 to 20 MHz of the design review (D3): the tail was cut from 6 to
2 uA to stop large overshoots at the start, which halved the gm.

Ripple. Two poles near 250 MHz leave about 5 mV of ripple on avg2 at 2 GHz
and about 20 mV at 1 GHz, inside the linear range of the input pair.
Through the zero resistor it puts a few mV at 2 GHz on the integrator, which
the correction pair turns into tens of nA on gates whose impedance at 2 GHz is
about 1 kohm, so the static duty shift from ripple is negligible.

Start. The loop never starts from a rail. At the operating point it is idle,
with the integrator at the set point, and once out toggles the start delay
leaves 3 to 4 ns for the sense filter to leave the rail that out held.

## Saturation margins

Vds - Vdsat in mV of the new devices at the running bias, with out held at
vdd/2 and the integrator at vcentre, from a DC scratch bench of the
comparator and the loop (work tree of duty-loop, commit 90477a6). The two
cascodes are meant to be in the triode region there, because they only limit
at the edges of the window.

| Device | Role | ss | ff | ff at 1.08 V |
|---|---|---|---|---|
| xmta | amplifier tail | 21 | 199 | 90 |
| xmpa, xmpb | input pair | 379, 192 | 386, 199 | 284, 159 |
| xmna, xmnb | mirror | 293, 200 | 136, 191 | 129, 127 |
| xmup, xmdown | window cascodes | -144, 6 | -215, -36 | -195, -59 |
| xmtv | correction tail | 0.3 | 186 | 78 |
| xmvp, xmvn | correction pair | 208 | 326 | 203 |
| xmkp, xmkn | sinks | 536 | 298 | 303 |
| xmbn | bias copy | 398 | 705 | 479 |

The correction tail has no margin at ss, so at ss the range is smaller than
the table of sensitivities gives. It was not resized.

## Results

All runs are `signoff sim` of the schematic blocks with the DAC array
extracted, one thread each.

| Run | Corner | Commit | Figures | CPU s |
|---|---|---|---|---|
| duty_2g0, codes 0 and 43 | ss | a88e1fc | 49.84 and 50.57 % (49.19 and 49.23 % without the loop) | not recorded |
| duty_core_2g0, six samples | ss | a88e1fc | 47.50 to 52.49 %, all twelve within 47 to 53 | not recorded |
| duty_core_2g0, six samples | ss | 90477a6 | 41.20 to 52.60 %, one of twelve outside | 1069 |
| duty_loop_step | tt, ss, ff | 90477a6, bench of 0872de2 | peak 1.55, 2.49 and 1.32 %, still 1.20, 1.11 and 1.12 % above the duty before the step after 30 ns, no overshoot | 227, 167, 188 |
| sweep_2g0, largest step | tt | 90477a6 | 2.145 deg at code 20, against 2.1 (2.06 without the loop) | 699 |
| sweep_1g2 | tt | 90477a6 | largest step 1.850 deg at code 7 (1.77 without the loop), model against transistors 2.50 deg against 0.7 | 1016 |
| supply | tt | 90477a6 | 1.421 mA (1.357 without the loop) | 235 |
| rotate | tt | 90477a6 | 3.73 deg against 6 (3.37 without the loop) | 404 |
| model, six samples and the nominal | tt | 90477a6 | HD3 reduction 32.48 to 37.34 dB (29.86 to 61.5 without the loop), largest step with mismatch 1.571 to 1.758 deg, nominal model step 1.629 deg | 778 |
| startup | tt, ss | 90477a6 | 94.6 and 97.4 ns against 100 (51.3 and 65.7 without the loop) | 561, 495 |

The step bench starts the step at 40 ns, and at tt and ss the loop has not
finished its own start by then, so its figures mix that start with the
answer to the step. Start-up now takes almost the whole 100 ns, because the
loop starts with out and then needs the time that the step bench shows.

The six samples of duty_core_2g0 are listed in the note on the duty cycle
with mismatch, and the phase rows in the note on the phase law with the duty
loop. The loop is slow at tt and ff and starts with a kick (note on the start
of the duty loop), so it is a first cut, not a finished block.
