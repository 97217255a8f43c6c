# Comparator and output buffer

The comparator (`distip_comparator`) turns the two summing-node waves sp and sn into one CMOS edge at cmp, which rises when sp − sn rises through zero. The buffer (`distip_buffer`) is a taper of four inverters, so out rises with cmp and drives the PA LO driver.

## Design

The first stage is one inverter per summing node, as fixed by finding 3 of the Design review of the architecture. Each input is coupled through its own 50 fF MIM (top plate on sp or sn) to the NMOS gate and to the PMOS gate. The NMOS gate is biased from the diode on ibc through 40 kohm and mirrors sixteen times the 5 uA bias current in four fingers of 2 um (about 97 uA at ss, 1.08 V, −40 °C). The PMOS has four fingers of 1.5 um. The PMOS gate is biased through 100 kohm from the stage output, so the stage settles where the PMOS carries the mirrored current.

The first stage first ran at four times ibc. Doubling it took the largest step of sweep_2g0 at tt from 2.33 to 2.19 degrees and of sweep_1g2 at ss from 1.98 to 1.78, but at ff from 1.86 to 1.93, for about 40 uA (single `signoff sim` runs of commit 1d60d3f with and without the change, DAC array extracted, before the junction areas of the new fingers were corrected). The CI run of commit 161dc7c, with the corrected areas, gave 2.29 degrees for sweep_2g0, 1.77, 1.81 and 1.93 for sweep_1g2 at tt, ss and ff, and 49.06 and 49.44 % for duty_2g0 at ss.

The bias resistors set a trade between two errors of the phase law. Smaller ones load sp and sn at the LO frequency through the couplings and bow the law near code 32, and larger ones expose the integrating lag of the stage. The first cut used 20 and 50 kohm, which made the first stage a band-pass from 140–260 MHz to 1.1–1.8 GHz. With 40 and 100 kohm the leak is halved, and the rotation error at ff fell from 7.7 to 3.8 degrees (note Output duty cycle at the slow corner).

The first-stage outputs sit one PMOS gate-source voltage below vdd (0.37 V at ss, 0.57 V at tt, 0.77 V at ff), while an inverter trips at 0.54 to 0.68 V. Plain inverters behind the first stage would therefore sit 0.1 to 0.2 V away from their trip points and stop toggling at ss and ff. We compare out1_sp with out1_sn instead, in a PMOS pair biased at that same level, and fold the difference into an NMOS mirror. One such pair per side gives complementary nodes out2_sp and out2_sn.

Two inverter stages follow, each with half-strength cross-coupled inverters between the two sides, which pull the two single-ended edges together and set the duty cycle at cmp. The sn side ends in a copy of the buffer input (0.8/1.6 um) and route, so both sides see the same load.

From sp to cmp there are four inversions (first stage, difference stage, two inverters) and the buffer adds four, so out rises when sp − sn rises through zero.

The buffer is a taper of four inverters (0.8/1.6, 1.4/2.8, 3/6 and 6/12 um, the last with two fingers). The input is kept small because cmp already carries 3 fF of route in the comparator and 5 fF at the top level. With an earlier 2/4 um input, cmp took 90 ps from 20 to 80 % at ss and 2.0 GHz and the output duty reached 55 %. The 40 fF route to the LO driver is an estimated wire load inside `distip_buffer`, so the level above must not add it again.

Device mismatch moves the duty cycle directly, because every offset after the input coupling shifts the two edges of its stage in opposite directions. The first cut (difference-stage mirrors of 0.4/0.13 um, first stage at eight times ibc, inverter stages and buffer input of 0.4/0.8 um) spread the duty at ss and 2.0 GHz by 5.7 % rms. The difference stage now runs at twice its current with mirrors of 0.8/0.39 um, the first stage at twice its current, and the inverter stages, the output stage and the buffer input at twice their width, which leaves 2.1 % rms in the same replay (note on the duty cycle with mismatch).

## Ports

| Subcircuit | Port | Direction | Description |
|---|---|---|---|
| distip_comparator | sp, sn | in | summing nodes, AC-coupled |
| | ibc | in | 5 uA sourced into the pin, diode-connected NMOS inside |
| | cmp | out | CMOS, rises when sp − sn rises |
| | vdd, vss | supply | |
| distip_buffer | in | in | from cmp |
| | out | out | to the PA LO driver, 40 fF route included |
| | vdd, vss | supply | |

The comparator holds 31 MOS transistors, 5 MIM capacitors, 4 rhigh resistors and 6 estimated wire loads. The buffer holds 8 MOS transistors and 4 wire loads.

## Testbench

`benches/comparator_check.sp` is a plain ngspice deck of the two blocks alone, and sign-off does not use it. Each summing node is modelled as 275 fF with 20 kohm to 0.85 V and is driven by ideal current sources. The node takes (1 − k/64) of the current on the I phase and k/64 on the Q phase, which reproduces the wave of code k in quadrant 0, with a slope of 0.435 V/ns per node at 1.2 GHz and 0.696 V/ns at 2.0 GHz. The output drives `benches/lo_driver.spice` on its own supply.

The deck runs the first stage in `.ac`, then 12 ns transients of code 0 at slopes 1.0, 0.6 and 1.4, codes 8 to 62 at 1.2 GHz, code 0 at 2.0 GHz, and a 40 ns power-up with vdd ramping over 10 ns while the inputs run. Delay is taken from the centre of the input's positive half-wave to the centre of the output's high pulse, because that is the phase that the interpolator delivers. The deck is written for tt. For ss and ff, the five lines under CORNER are changed as noted there.

## Results

The block testbench has not been rerun since the buffer and the bias resistors changed. The first table below is from the first cut (20 and 50 kohm, two-stage buffer with a 2/4 um input), in a run of `benches/comparator_check.sp` at the corner of its column (schematic, tt 1.2 V 27 °C, ss 1.08 V −40 °C, ff 1.32 V 85 °C, with the matching resistor and capacitor corners).

| Figure | tt | ss | ff |
|---|---|---|---|
| out1 bias level (V) | 0.565 | 0.368 | 0.766 |
| First stage gain, sp − sn to out1_sp − out1_sn, at 1.2 GHz | 4.79 | 5.31 | 4.24 |
| First stage gain at 2.0 GHz | 3.88 | 4.26 | 3.46 |
| First stage −3 dB band (MHz) | 186 to 1378 | 137 to 1095 | 263 to 1828 |
| First stage unity gain (GHz), and 1/(2π f) (ps) | 13.2, 12.1 | 13.7, 11.6 | 13.1, 12.2 |
| Upper band edge as a time constant (ps) | 115 | 145 | 87 |
| Capacitance seen by sp at 2 GHz (fF) | 10.6 | 11.8 | 9.8 |
| Delay to cmp, code 0, 1.2 GHz (ps) | 293 | 363 | 240 |
| Delay to out, code 0, 1.2 GHz (ps) | 392 | 525 | 308 |
| Duty cmp / out, 1.2 GHz (%) | 49.77 / 49.85 | 50.02 / 49.98 | 49.97 / 49.96 |
| Duty cmp / out, 2.0 GHz (%) | 49.62 / 49.74 | 50.29 / 50.58 | 49.97 / 49.95 |
| Comparator current, 1.2 GHz, with the 5 uA bias (uA) | 232 | 188 | 278 |
| Buffer current, 1.2 GHz (uA) | 158 | 146 | 175 |
| Comparator / buffer current, 2.0 GHz (uA) | 310 / 263 | 254 / 237 | 372 / 292 |
| out edges 20–80 %, rise / fall (ps) | 32.7 / 30.8 | 46.9 / 45.5 | 24.9 / 23.8 |
| out edges 10–90 %, rise / fall (ps) | 49.4 / 44.7 | 69.4 / 64.8 | 37.9 / 35.5 |
| Delay at slope 0.6 minus delay at slope 1.4 (ps) | 49.8 | 49.8 | 48.1 |
| Spread of delay over codes 0 to 62 (ps) | 16.4 | 17.5 | 13.3 |
| Largest rise of delay per code, between listed codes (ps) | 0.73 | 0.73 | 0.45 |
| Largest fall of delay per code, between listed codes (ps) | 1.39 | 1.48 | 1.18 |
| Power-up, delay from 15 ns and from 36 ns (ps) | 399, 393 | 532, 526 | 315, 309 |
| CPU time of the run, user (s) | 319 | 313 | 315 |

Delay to out against code at 1.2 GHz, from the same runs:

| Code | 0 | 8 | 16 | 24 | 32 | 40 | 48 | 56 | 60 | 62 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (ps) | 391.6 | 389.6 | 390.1 | 392.7 | 397.7 | 403.5 | 406.0 | 402.0 | 397.5 | 394.7 |
| ss (ps) | 525.0 | 523.7 | 524.7 | 528.0 | 533.6 | 539.4 | 541.1 | 536.1 | 531.2 | 528.3 |
| ff (ps) | 308.3 | 307.2 | 309.0 | 311.9 | 315.4 | 319.0 | 320.5 | 317.1 | 313.3 | 311.0 |

Notes on the results:

- At ss and 2.0 GHz the comparator holds its duty cycle within the ±1.5 % allowed in the DISTIP architecture (Budgets) and the buffer moves it by 0.29 %, within its ±1 %. In the whole core the same first cut gave 52.7 and 55.0 %, because cmp there carries 5 fF more and the comparator bias is a little lower than the ideal 5 uA of this testbench.
- At tt and 1.2 GHz the comparator draws 232 uA against the 0.25 mA of the current budget, and the buffer 158 uA against 0.15 mA.
- Without input the op point puts the inverter stages at their trip points, and the comparator then draws 217 uA at tt and 487 uA at ff. This is the idle current with no LO, not the running current.
- After power-up the output toggles within the first window at 15 ns at every corner. The remaining drift of 1 to 7 ps follows the common mode of the summing nodes, which recovers through the 20 kohm of the bench.

### Whole core

These figures are from `signoff sim` of the whole interpolator with the DAC array extracted and the comparator and buffer as described above (commits 6f60e31 to aea24e8, which hold the same circuits).

| Bench, corner | Figure |
|---|---|
| duty_2g0, codes 0 / 43, ss / tt / ff | 49.25 / 49.32, 49.50 / 49.54, 49.85 / 49.61 % |
| duty_2g0 with six mismatch samples, ss | 45.61 to 51.78 %, two samples of six outside 47 to 53 % |
| sweep_1g2, largest step, tt / ss / ff | 1.77 (code 36) / 1.84 (code 3) / 1.83 (code 7) degrees |
| sweep_2g0, largest step, tt | 2.06 degrees (code 20) |
| rotate, tt / ss / ff | 3.32 / 4.43 / 4.03 degrees |
| supply, tt | 1.357 mA |
| startup, tt | 56.3 ns |

The design before the sizes for matching (commit 593d9a7) gave:

| Bench, corner | Figure |
|---|---|
| duty_2g0, ss, codes 0 / 43 | 49.28 / 49.93 % |
| duty_2g0, tt, codes 0 / 43 (commit a537e56, bias resistors 20 and 50 kohm) | 49.53 / 49.58 % |
| duty_2g0, ff, codes 0 / 43 (commit a537e56, bias resistors 20 and 50 kohm) | 49.56 / 49.69 % |
| rotate, tt / ss / ff | 2.80 / 5.43 / 3.75 degrees |
| supply, tt | 1.255 mA |
| startup, tt | 53.9 ns |

The four-stage buffer adds delay. At 2.0 GHz, band 3, the pulse centre of code 0 moved from 350 to 77 degrees after the lo_ip edge at ss, from 198 to 250 at tt and from 107 to 144 at ff (commit a537e56 against the first cut). The larger bias resistors added 9 degrees more at ss.

## Open points

- The delay falls with the input slope as d0 + K/√slope with K near 110 ps at tt, the signature of an integrating decision in the difference stage. The change from 0.6 to 1.4 times the nominal slope is about 49 ps against a design target of 3 ps. Within one band the slope at the crossing is the same at every code, so this figure does not enter the step directly.
- The delay changes with code by up to 0.73 ps a code between codes 24 and 40 (0.32 degrees at 1.2 GHz, tt and ss). The step budget of the DISTIP architecture allows 0.10 degrees for this line, which corresponds to a first-stage time constant of 30 ps in a linear model. The first stage meets 30 ps as a unity-gain time constant (12 ps) but not as a band edge (87 to 145 ps), and the difference stage adds its own integrating delay. The sweep benches will show the effect on the largest step.
- In the interpolator the comparator adds its own error to the static law: against the phase of sp − sn, `out` is 1.5 to 3 degrees early at codes 16 to 24 and 2 to 3 degrees late at codes 48 to 56 (tt, 1.2 GHz, held codes, schematic). The bias resistors trade the two parts of it. Smaller ones load sp and sn at the LO frequency and bow the summing law, larger ones expose the lag of the first stage, and 20 to 40 kohm with 50 to 100 kohm was the best range found. Four times the bias current took about 1 degree off the late error for 0.2 mA. The runs are listed in the note Static phase law at held codes.
- The buffer edges meet about 30 ps at tt only when measured from 20 to 80 % (10 to 90 %: 49 ps rise). Faster edges need a larger final stage and more than the 0.15 mA budget.
- The added delay took the tt pulse centre at 2.0 GHz past 315 degrees above about code 36 (325 degrees at code 43), where the sweep and step windows then ended. Those windows are now aligned on the settled phase of the first code (note on split windows at ff).
- Not run here: mismatch, an extracted layout, supply and temperature corners other than the three above, codes at 2.0 GHz, and the full interpolator benches.
