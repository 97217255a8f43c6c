# First cut of the duty-correction loop

The duty of out spreads by about 2 % rms with mismatch at ss and 2.0 GHz, and
the same error costs HD3 reduction (note on the duty cycle with mismatch). We
built the integrating loop that the design review asks for (D1 to D6) as a
first cut, ran it, and left it out of the design, because it broke rows that
are met without it. Its netlists, benches and notes are kept in the history
of this repository at commit 90b193d (block `distip_dutyloop`, step bench
`duty_loop_step`, notes on the loop, its start and the phase law with it).

## What was built

- out is low-passed in two RC sections and compared, at 0.4 vdd, with a vdd
  divider of the same rhigh, so the buffer's offsets are inside the loop.
- A weak-inversion PMOS amplifier (2 uA tail) integrates on 330 fF with a
  15 kohm damping zero. Two cascodes from vdd-divider taps clamp the
  integrator just outside the range of the correction.
- A 1 uA PMOS pair steers the correction between the two first-stage NMOS
  gates of the comparator, with 0.5 uA sinks so their common mode stays put.
  The range is 9.2, 5.4 and 3.2 % of duty at ss, tt and ff.
- With the LO static the comparator rests at its trip point, and the loop
  closed through its DC gain of several thousand, so the operating point did
  not converge. A charge pump on out therefore holds the loop idle until out
  toggles, and five inverters order the switches that connect it.

## Runs

`signoff sim` of the schematic blocks with the DAC array extracted, on the
circuits of commit 90477a6 unless noted, low LO start:

| Row | Limit | Without the loop | With the loop |
|---|---|---|---|
| duty_core_2g0, ss, 6 samples | 47 to 53 % | 43.91 to 51.32, 5 of 12 outside | 41.20 to 52.60, 1 of 12 outside (47.50 to 52.49, none outside, at commit a88e1fc) |
| duty_2g0, ss | 47 to 53 % | 49.19, 49.23 | 49.84, 50.57 (commit a88e1fc) |
| hd3_reduction, tt, 6 samples | 30 dB | 29.86 to 61.5 | 32.48 to 37.34 |
| step_2g0, tt | 2.1 deg | 2.06 | 2.145 |
| step_1g2, tt | 1.9 deg | 1.77 | 1.850 |
| model_agreement, tt | 0.7 deg | 0.69 | 2.50 |
| startup, tt and ss | 100 ns | 51.3, 65.7 | 94.6, 97.4 |
| supply_current, tt | 1.7 mA | 1.357 | 1.421 |
| duty_loop_step, back within 0.5 % in 30 ns | | | missed at tt, ss and ff (1.20, 1.11 and 1.12 % off) |

## Causes

- The crossover is about 6 MHz at ss and code 0, and lower at tt and ff,
  against the 15 to 20 MHz of D3, so the loop is still settling at the end of
  a 32 ns hold.
- The loop starts 3 to 4 ns after out begins to toggle, while its sense filter
  is still leaving the rail that out held, and the start moves the duty by 3
  to 5 % before the loop pulls it back. Sample 2 at 41.2 % started late in its
  hold, and start-up now takes almost the whole 100 ns.
- A current into one first-stage gate moves the rising and the falling
  crossing by unequal amounts wherever the two slopes of the summing wave
  differ, which is at every code but 0 and 64. The correction therefore moves
  the pulse centre by a code-dependent fraction of the duty it corrects. In a
  sweep the loop follows each code with a time constant of 10 to 20 ns, so the
  phase of a code depends on the codes before it, and the model's block run
  finds the loop in another state than the sweep does.
- Three or four of eight mismatch samples lost the operating point with the
  charge pump in place, and only `rshunt=1e9` in the simulator options cleared
  all sixteen tried. That is a setting of the simulator, not a fix of the
  circuit.

## What a second cut needs

The correction must not move the pulse centre, so it belongs where both
crossings see the same slope or must be split between the two edges, which
means a change of the architecture and a new review. It must also settle
within the holds from a start that the bench gives it, and find its operating
point without simulator options. Until then the duty row with mismatch and the
HD3 row stay in the pending list.
