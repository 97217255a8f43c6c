# DISTIP datasheet

DISTIP is a quadrature phase interpolator for the LO of a harmonic-cancelling switched-capacitor PA (SCPA), a hard block on IHP SG13G2 built from 1.2 V sg13_lv devices only. It takes the four phases of a 1.0 to 2.0 GHz quadrature LO and returns one CMOS LO whose phase is set by static pins in 256 steps of 90/64 degrees (1.406 degrees), a 6-bit code in each of four quadrants. The second PA half is placed at the code nearest 60 degrees from the first, so the largest phase step around that code sets how well the third harmonic cancels. With matched halves a step of 2.09 degrees still leaves 30 dB of HD3 reduction.

All phase figures in this datasheet are untrimmed.

## Operation

The block interpolates by integrating currents rather than by weighting sine-like voltages. A unary current DAC of 64 equal units is split between two buses by the code. In quadrant q with code k, units 0 to k − 1 are on bus A and the rest on bus B. Each bus feeds an integrator, a current-steering pair that one quadrature LO phase switches hard, and both integrators pour their share into one pair of summing capacitors (sp, sn). The summing voltage is then the weighted sum of two triangles.

Between the edge of the second LO phase and the next edge of the first, both shares charge the summing node. The slope at the zero crossing is therefore the whole DAC current over the summing capacitance at any code, and the crossing moves linearly with k/64 across the quarter period between the two edges. A Gilbert-cell interpolator follows an arctangent instead and changes its output slope with code.

The summing nodes sit close to vdd, where an inverter cannot bias, so they are AC-coupled through MIM capacitors into inverters self-biased at their trip points. A difference stage and two cross-coupled inverter stages turn the two sides into one CMOS edge, and a four-stage tapered buffer drives `out`. The phase of the output is the centre of its high pulse, which is also the phase of its fundamental. A differential offset on the summing nodes moves the rising and the falling edge in opposite directions, so it changes the duty cycle and leaves the centre in place.

Quadrant select is done in the LO path. A static selector ahead of each integrator routes the right pair of LO phases to it, so no select switch carries integrating current. Each integrator also takes a keep-alive current of 5 units into both of its pairs, which keeps both buses biased at codes 0 and 63, and the two keep-alive currents cancel at the summing nodes. A common-mode feedback (CMFB) loop holds the summing nodes at a reference taken from a replica of the switching device.

The band pins scale the DAC current with the LO frequency. The bias mirrors iref into a PMOS leg of 12, 15, 19 or 24 units, so the summing swing and the voltage per code stay about the same in each band.

```
 lo_ip lo_in lo_qp lo_qn -> LO select (quad) -> integrator B (first phase) -+
                                            +-> integrator A (second phase) -+-> sp/sn -> summing core -> comparator -> buffer -> out
 code[5:0] -> decoder (thermometer rows and columns, four stages) -> DAC: 64 units, drawn 8 x 8, unit j on bus A when j < code
 iref, band[1:0] -> bias (cascoded mirrors, band legs of 12, 15, 19, 24 units)
```

### Phase law

The output phase in quadrant q at code k is

    phase = phi0 + 90 (q + k/64) degrees

where phi0 is 90 degrees plus the delay of the comparator and the buffer, common to all codes. The code is k = 32 code5 + 16 code4 + 8 code3 + 4 code2 + 2 code1 + code0, and the quadrant is q = 2 quad1 + quad0.

| quad1 | quad0 | q | First phase (integrator B) | Second phase (integrator A) |
|---|---|---|---|---|
| 0 | 0 | 0 | +I (lo_ip) | +Q (lo_qp) |
| 0 | 1 | 1 | +Q (lo_qp) | −I (lo_in) |
| 1 | 0 | 2 | −I (lo_in) | −Q (lo_qn) |
| 1 | 1 | 3 | −Q (lo_qn) | +I (lo_ip) |

Only phase differences between codes of one block are specified. phi0 moves with process, supply and temperature by a large part of a period. At 1.2 GHz, band 1, code 0 of the sweep sits 56.3 degrees after the rising edge of lo_ip at tt, 151.9 degrees at ss and 2.2 degrees at ff, modulo a period (sweep_1g2, CI e9d669a, extracted). The sweep reads code 0 about 31 ns after the start of its run, where the whole interpolator has settled within about 0.03 degree (note on the operating point of the benches). The HD3 figures assume that both PA halves are driven at codes of the same law, the first at code 0.

## Ports

| Port | Direction | Level | Load and compliance |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | supply current under Electrical characteristics |
| vss | supply | 0 V | |
| iref | in | 20 uA, sunk by the block | pin at 0.530 to 0.612 V |
| lo_ip, lo_in, lo_qp, lo_qn | in | CMOS, rail to rail, 50 % duty, Q 90 degrees behind I | about 72 fF a pin |
| code0..code5 | in | static CMOS, code5 the MSB | gate inputs of the decoder |
| quad0, quad1 | in | static CMOS | gate inputs of the LO selectors |
| band0, band1 | in | static CMOS | gate inputs of the band decode in the bias |
| out | out | CMOS, rail to rail | the PA LO driver |

### iref

The SoC reference must source 20 uA into iref with the pin at the voltage below. The figures are from the headroom testbench (DC at code 32, bands 0 and 3 alike) in `signoff sim` on commit 1cb6fba, whose circuits are those of commit a988d89, with the bias from its schematic and the DAC array extracted.

| Corner | iref pin (V) |
|---|---|
| tt | 0.570 |
| ss | 0.612 |
| ff | 0.530 |

The crossed corners put the pin between 0.530 and 0.607 V (crossed-corner note). The benches feed iref from a 20 uA source with 1 Mohm in parallel, which takes 0.57 uA of it at tt, so the bias currents in the benches run about 3 % below their targets.

### LO inputs

The benches drive each LO pin from a pulse source with 40 ps edges through 50 ohm. The load of a pin is given as the charge that the source delivers from its rising edge to its falling edge, and as that charge over vdd. The block contains 20 fF of estimated route on each pin. The figures are from the supply testbench at tt, code 43, quadrant 0, in `signoff sim` with `--at band=N` on commit 64e80b3 (`make datasheet-runs`, schematic blocks with the DAC array extracted):

| Band, LO | lo_ip charge (fC) | lo_qp charge (fC) | lo_ip load (fF) |
|---|---|---|---|
| 0, 1.00 GHz | 86.0 | 86.0 | 71.7 |
| 1, 1.20 GHz | 86.5 | 86.3 | 72.0 |
| 2, 1.58 GHz | 86.0 | 86.2 | 71.7 |
| 3, 2.00 GHz | 86.2 | 86.2 | 71.8 |

The charge hardly moves with frequency, so a pin acts as a capacitance of about 72 fF.

### Static pins

The code, quadrant and band pins are meant to be set before the output is used. A code change while the LO runs moves the phase to its new value over several LO cycles (see Limits of the characterisation). The input capacitance of these pins was not characterised. The benches drive them as follows:

| Pins | Benches | Driver |
|---|---|---|
| code0..code5 | sweep_1g0, sweep_1g2, sweep_2g0, hold_1g2, duty_2g0, step_hold, step_hold_down | kit inverter sg13g2_inv_8 |
| code0..code5 | rotate, supply, startup | kit inverter sg13g2_inv_1 |
| code0..code5, quad0, quad1 | headroom | DC sources (code 32, quadrant 0) |
| quad0, quad1 | every other bench | kit inverter sg13g2_inv_1 |
| band0, band1 | every bench | DC source at vdd or 0 V |

The phase-step figures come from rising code sweeps (code 0 up to 63, two LO cycles a code). Their code pins are driven by sg13g2_inv_8 from source edges of 40 ps that start 132 ps before a rising edge of the lo_ip source, so the units move near the instant where the summing waves of the old and the new code cross. A code change at another instant of the LO period, or a falling sweep, leaves a larger residue in the cycle that such a sweep reads. The largest step read then exceeds the specification's 1.9 degrees, at ss and ff for rising codes changed at the lo_ip edge and at every corner for a falling sweep. In a falling sweep the phase also steps backwards at the row boundaries, because the decoder's row lines are timed for rising codes. Held codes are not affected.

### Output

`out` is sized for the input of the PA LO driver. The benches load it with a transistor-level driver of three tapered inverters into 200 fF on its own supply. The 40 fF route to the driver is an estimated wire load inside the buffer, so the level above must not add it again.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | −40 | 27 | 85 | °C |
| LO frequency | 1.0 | | 2.0 | GHz |
| Reference current iref | | 20 | | uA |

The sign-off runs the benches at three corners:

| Corner | MOS | Resistors, capacitors, HBT | vdd (V) | Temperature (°C) |
|---|---|---|---|---|
| tt | typical | typical | 1.2 | 27 |
| ss | slow | worst case | 1.08 | −40 |
| ff | fast | best case | 1.32 | 85 |

The crossings of device, passive, supply and temperature corners that these leave out were run once outside CI, on the schematic (crossed-corner note).

### Bands

| band1 | band0 | Band | Centre (GHz) | Bias leg (units) | Suggested LO range (GHz) | Simulated at (GHz) |
|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 1.00 | 12 | 1.00 to 1.12 | 1.0 |
| 0 | 1 | 1 | 1.25 | 15 | 1.12 to 1.41 | 1.2 |
| 1 | 0 | 2 | 1.58 | 19 | 1.41 to 1.78 | 1.58 (supply only) |
| 1 | 1 | 3 | 2.00 | 24 | 1.78 to 2.00 | 2.0 |

The band edges are the geometric means of neighbouring centres, where the summing swing stays within about 12 % of its value at the centre (DISTIP architecture, Budgets). Only the frequencies in the last column were simulated. The DAC unit carries 2.92 uA in band 0 and 5.84 uA in band 3 at tt (headroom testbench, sim 1cb6fba below).

## Electrical characteristics

Min and max are taken over the corners, bands or samples in the conditions column, and typical is tt. For the headroom rows typical is the smaller of the two bands at tt, which is not a corner of these rows. "Extracted" means that the DAC unit array is drawn and extracted (capacitance only) and every other block is simulated from its SPICE schematic, which is how the benches of the whole interpolator run. The rows come from the runs below.

| Run | What was run |
|---|---|
| CI 64e80b3 | `.ci/run` of commit 64e80b3 in a fresh clone |
| CI e9d669a | `.ci/run` of commit e9d669a in a fresh clone, whose circuits and benches are those of commit 64e80b3 |
| CI c09ad3e | `.ci/run` of commit c09ad3e in a fresh clone |
| sim 64e80b3 | `make datasheet-runs` (supply at tt, `--at band=N`) on commit 64e80b3 |
| sim 1cb6fba | `signoff sim` of headroom at tt, bands 0 and 3, on commit 1cb6fba, whose bias and summer are those of commit c09ad3e |

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Source | Bench, run |
|---|---|---|---|---|---|---|---|---|
| Largest phase step | 1.2 GHz, band 1, quadrant 0, tt, ss, ff, rising sweep, code timing as under Static pins | 1.77 | 1.77 | 1.85 | deg | at most 1.9, each corner | extracted | sweep_1g2, CI 64e80b3 |
| Largest phase step | 1.0 GHz, band 0, tt, rising sweep, code timing as under Static pins | | 1.86 | | deg | at most 2.1 | extracted | sweep_1g0, CI 64e80b3 |
| Largest phase step | 2.0 GHz, band 3, tt, rising sweep, code timing as under Static pins | | 2.05 | | deg | at most 2.1 | extracted | sweep_2g0, CI 64e80b3 |
| Mean phase step | 1.2 GHz, band 1, tt, ss, ff, rising sweep, code timing as under Static pins | 1.406 | 1.412 | 1.414 | deg | | extracted | sweep_1g2, CI 64e80b3 |
| Output duty cycle | 2.0 GHz, band 3, ss, codes 0 and 43 held | 49.18 | | 49.21 | % | 47 to 53 | extracted | duty_2g0, CI 64e80b3 |
| Output duty cycle with mismatch | as above, 6 samples, core without the decoder | 43.91 | | 51.32 | % | 47 to 53 | extracted | duty_core_2g0, CI c09ad3e |
| Output duty cycle across the sweep | 1.2 GHz, band 1, tt, ss, ff, codes 0 to 63 | 49.60 | | 50.31 | % | | extracted | sweep_1g2, CI 64e80b3 |
| Supply current | 1.2 GHz, band 1, code 43, tt | | 1.354 | | mA | at most 1.7 | extracted | supply, CI 64e80b3 |
| Supply current | 1.0 GHz, band 0, code 43, tt | | 1.170 | | mA | | extracted | supply, sim 64e80b3 |
| Supply current | 1.58 GHz, band 2, code 43, tt | | 1.646 | | mA | | extracted | supply, sim 64e80b3 |
| Supply current | 2.0 GHz, band 3, code 43, tt | | 1.975 | | mA | | extracted | supply, sim 64e80b3 |
| LO pin charge, rising to falling edge | lo_ip and lo_qp, tt, every band | 86.0 | 86.4 | 86.5 | fC | | extracted | supply, sim 64e80b3 |
| Rotation error | 1.2 GHz, codes 0 and 32 of each quadrant, tt, ss, ff | 3.32 | 3.32 | 4.33 | deg | at most 6 | extracted | rotate, CI 64e80b3 |
| CMFB phase margin (Tian) | tt, ss, ff | 79.6 | 82.0 | 86.7 | deg | at least 45 | extracted | cmfb, CI 64e80b3 |
| CMFB crossover | tt, ss, ff | 35.3 | 37.4 | 38.8 | MHz | | extracted | cmfb, CI 64e80b3 |
| Start-up settling | 10 ns supply ramp, LO running, tt, ss, ff | 42.0 | 51.3 | 65.7 | ns | at most 100 | extracted | startup, CI 64e80b3 |
| Headroom, switching pair | code 32, ss, ff, bands 0 and 3 | 89.1 | 134.3 | 187.7 | mV | at least 85 | extracted | headroom, CI c09ad3e (typical: sim 1cb6fba) |
| Headroom, PMOS loads | as above | 86.2 | 156.5 | 237.8 | mV | at least 85 | extracted | headroom, CI c09ad3e (typical: sim 1cb6fba) |
| Headroom, DAC unit sources | as above | 88.1 | 219.9 | 476.4 | mV | at least 50 | extracted | headroom, CI c09ad3e (typical: sim 1cb6fba) |
| Headroom, bias mirrors and cascodes | as above | 22.4 | 32.2 | 22.6 | mV | at least 50 | extracted | headroom, CI c09ad3e (typical: sim 1cb6fba) |
| iref pin voltage | 20 uA, ss, ff | 0.530 | 0.570 | 0.612 | V | | extracted | headroom, CI c09ad3e (typical: sim 1cb6fba) |
| Unit-current spread, sigma over mean | band 1, tt, 12 samples | 1.63 | | 2.07 | % | at most 3 | extracted with wire resistance | dac_units, CI c09ad3e |
| Largest phase step, model | 1.2 GHz, band 1, tt, nominal | | 1.64 | | deg | at most 1.9 (own row) | model | model, CI 64e80b3 |
| Largest phase step with mismatch, model | 1.2 GHz, band 1, tt, 12 samples | 1.60 | | 1.73 | deg | at most 2.1 | model | model, CI 64e80b3 |
| HD3 reduction, model | best code near 60 degrees, 1.2 GHz, tt, nominal | | 38.0 | | dB | | model | model, CI 64e80b3 |
| HD3 reduction with mismatch, model | as above, 6 samples at tt and ss | 27.3 | | 52.0 | dB | at least 30 | model | model, CI 64e80b3 |
| HD3 reduction with mismatch, model | as above, 6 samples at ff | 33.4 | | 41.5 | dB | at least 30 | model | model, CI 64e80b3 |
| Model against transistors | 64 codes of quadrant 0, 1.2 GHz, band 1, tt, rising sweep, code timing as under Static pins | | 0.62 | | deg | at most 0.7 | model and extracted | sweep_1g2, CI 64e80b3 |

Notes on the table:

- The mean step is the phase change from code 0 to code 63 over 63 codes, against a nominal 1.406 degrees.
- The supply current is specified at 1.2 GHz only. It grows with the band, because the DAC current follows the band and the switching current follows the LO frequency, and at 2.0 GHz it is 1.975 mA.
- The LO pin charge over vdd is a load of about 72 fF on each LO pin, the 20 fF wire estimate of the top level included.
- The headroom rows are specified at ss and ff, and the typical figures come from a run at tt. The bias row is not met at any corner, and its typical figure is larger than its maximum because tt has more margin than ss and ff.
- The HD3 reduction with mismatch misses in one sample at tt (29.93 dB) and two at ss (27.31 and 29.84 dB), whose halves run at unequal duty away from 50 %.
- The specification also sets stretch rows of 1.6 degrees at 1.2 GHz and 33 dB of HD3 reduction. Neither is reached, and they gate nothing.

## Plots

`make plots` writes the plots below into doc/plots/ with gnuplot. It reads the spec folders left by a whole `make signoff` and the supply runs of `make datasheet-runs`, and each plot names the run it comes from. The plots kept here come from CI 64e80b3 and sim 64e80b3.

![Phase against code](plots/phase.png)

Phase of quadrant 0 against code, from code 0, at 1.2 GHz, band 1, tt, ss and ff, rising sweep, code timing as under Static pins, with the ideal law dashed (sweep_1g2, extracted).

![Phase step against code](plots/step.png)

Step into each code of the same sweeps (rising sweep, code timing as under Static pins), with the specification's limit of 1.9 degrees (sweep_1g2, extracted).

![DNL and INL](plots/linearity.png)

DNL and INL at tt against the end-point line of the same sweep, rising sweep, code timing as under Static pins (sweep_1g2, extracted). The sweep reads each code two cycles after it is applied, so these curves include the lag described under Limits of the characterisation.

![Output duty cycle across the sweep](plots/duty.png)

Output duty cycle of each code of the 1.2 GHz sweeps (sweep_1g2, extracted). Each figure is read in the second cycle after a code change and carries the offset that the change leaves on the summing nodes. Held codes are given in the table above.

![Supply current against band](plots/supply.png)

Supply current at code 43, tt, at the centre of each band and at 1.2 GHz in band 1 (supply with `--at band=N`, extracted).

![HD3 reduction against the offset from 60 degrees](plots/hd3.png)

HD3 reduction of two matched square halves against the offset of the second half from 60 degrees. This is the closed form 20 log10(cos(phi/2) / |cos(3 phi/2)|), not a simulation. An offset of half a 2.09 degree step gives 30 dB.

![Unit-current spread](plots/units.png)

Deviation of each of the 64 unit currents from its sample mean, 12 mismatch samples at tt, band 1 (dac_units, array extracted with wire resistance).

![Largest step per mismatch sample](plots/step_samples.png)

Largest step of the model for each mismatch sample at tt, 1.2 GHz, band 1, with the specification's limit of 2.1 degrees (model).

![Drawn DAC unit array](distip_dac_layout.png)

The DAC unit array as drawn, 147.4 x 87.7 um, with 64 units in 8 x 8 and a ring of dummies (`make layout-picture`, drawn layout, no simulation). The DAC unit array layout note gives the floorplan and the checks.

## Limits of the characterisation

### Noise

ngspice has no periodic noise analysis, and its devices make no noise in a transient. No jitter or phase noise figure is given. An estimate would have to come from `.noise` runs of the blocks, and none has been made.

### Schematic and layout

Only the DAC unit array and its steering devices are drawn. The array passes DRC (the kit's KLayout deck, without density and antenna rules) and LVS, and its capacitance-only extraction replaces the schematic in the benches of the whole interpolator. The unit-current spread is run on the array extracted with wire resistance. The bias, decoder, integrators, summing core, comparator and buffer are simulated from their schematics with junction areas and estimated wire loads.

### Phase law in one quadrant and band

The benches measure the full 64-code law in quadrant 0 only, at 1.2 GHz in band 1, 1.0 GHz in band 0 and 2.0 GHz in band 3. The other quadrants are checked only at codes 0 and 32 (rotate), and band 2 only for supply current. A sweep in another band and quadrant, outside the sign-off, gave a largest step of 1.82 to 1.91 degrees over tt, ss and ff, a non-monotonic code at one corner from the code-change residue, and steps of only 0.66 to 0.8 degrees at the top of the quadrant (Design review, Review of the corners work, finding M6). This is a known limitation of the present design. The law bows, so the top of a quadrant steps slowly, and the figures of quadrant 0 do not bound the other quadrants and bands.

### Code changes

A code change while the LO runs leaves a differential offset on the summing nodes. The AC-coupled comparator forgets that offset within about a nanosecond, so the offset moves the pulse centre as well as the duty cycle, and the phase settles over several LO cycles. Two cycles after each single-code change, the sweep at 1.2 GHz reads up to 0.55 degree below the settled phase at tt and 0.71 at ss (code 63), and the last of it takes about ten cycles to go (note on the sweep phase against held codes). After a step from code 0 to 43 the phase is 3.02 degrees off at tt, 6.24 at ss and 2.94 at ff two cycles later. After a step from 63 to 0 it is 22.5 degrees off at tt and 22.1 at ff, and at ss that cycle has no output pulse (step_hold and step_hold_down, CI f216d24). Static pins cannot time the move of the units against the integrators, so this is out of reach with the present architecture (note on the residue of a large code step). The code should be set before the output is used. How long a large step takes to settle in full was not measured.

### Rows not met

These stand as open items of the sign-off, each with its best figure:

- HD3 reduction with mismatch misses in one sample of six at tt (29.93 dB) and two at ss (27.31 and 29.84 dB) against 30 dB, and is met at ff. The cause is the duty error below.
- The duty cycle with mismatch at 2.0 GHz and ss misses in 5 of 12 figures of six samples (43.91 to 51.32 %, core without the decoder, CI c09ad3e). Sizing halved the spread of the comparator and buffer, and the rest needs a duty-correction loop. A first cut of the reviewed loop brought the duty of the same samples to one figure of twelve outside and the HD3 reduction at tt to 32.5 dB or more, but it settles too slowly and its correction moves the phase by a code-dependent amount, so step_2g0 and the model's agreement missed. It is not in the design (note on the first cut of the duty-correction loop). The row runs with `make duty-mismatch`, outside CI.
- The code-step rows of the project ask 0.14 degree two cycles after a step from 0 to 43 and from 63 to 0. The best figures are those of the section above. Their benches run outside CI with `make step-hold`.
- The bias mirrors and cascodes keep 22.4 mV at ff and 22.6 mV at ss against the 50 mV of their row. Each bias device is in saturation, but each cascoded diode shares about 55 mV between two devices at ff, and a change of topology is needed (note on the bias cascodes).
- The sweep lags the settled phase by up to 0.55 degree at tt and 0.71 at ss against the aim of 0.14 degree for the code-change path, after three recorded attempts.
- With fast devices at 85 °C and 1.08 V, a crossing outside the locked corners, the switching pair keeps 82.3 mV against 85 (schematic, crossed-corner note).
- A whole CI run took 168.8 minutes of user CPU time (CI 64e80b3), against the 150 minutes of the DISTIP architecture (Budgets).
