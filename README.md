# DISTIP

DISTIP is a 1.0 to 2.0 GHz quadrature phase interpolator for the LO of a
harmonic-cancelling switched-capacitor PA, a hard block on IHP SG13G2 with
1.2 V sg13_lv devices only. It turns the four phases of a quadrature LO into
one CMOS LO whose phase is set by static pins in 256 steps of 1.406 degrees
(a 6-bit code in each of four quadrants). The second PA half is placed at the
code nearest 60 degrees, so the largest phase step sets the HD3 reduction.

The interpolator integrates currents. Each of two integrators steers its
share of a unary current DAC into a pair of summing capacitors with one
quadrature LO, so the summing node carries the weighted sum of two
triangles. Between the second LO edge and the next edge of the first, both
shares charge the node, so the slope at the zero crossing is the same at
every code and the crossing moves linearly with the DAC weight. An
AC-coupled, self-biased inverter comparator restores a sharp edge and a
buffer drives the PA LO driver.

```
 lo_ip lo_in lo_qp lo_qn -> LO select (quad) -> integrator B (first phase) -+
                                            +-> integrator A (second phase) -+-> sp/sn -> summing core -> comparator -> buffer -> out
 code[5:0] -> decoder (thermometer rows and columns, four stages) -> DAC: 64 units, drawn 8 x 8, unit j on bus A when j < code
 iref, band[1:0] -> bias (cascoded mirrors, band legs of 12, 15, 19, 24 units)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V, 1.08 to 1.32 V |
| iref | in | 20 uA reference current, sunk by the block |
| lo_ip, lo_in, lo_qp, lo_qn | in | CMOS LO, 50 % duty, Q 90 degrees behind I |
| code0..code5 | in | static phase code within the quadrant (code5 is the MSB) |
| quad0, quad1 | in | static quadrant |
| band0, band1 | in | static band, centres 1.00, 1.25, 1.58 and 2.00 GHz |
| out | out | interpolated LO, CMOS, into the PA LO driver |

## Results

The figures below come from the CI run of commit f216d24 (`.ci/run` in a
fresh clone). The DAC unit array is drawn and extracted (capacitance) in every
bench of the whole interpolator, and with wire resistance in the array's own
row. Every other block is simulated from its SPICE schematic, and the
real-number model is not built yet. Rows not met stand in signoff/pending with
their causes.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Largest step, 1.2 GHz, band 1 | 1.9 deg | 1.77 | 1.82 | 1.93 | extracted array, sweep_1g2 |
| Largest step, 1.0 GHz, band 0 | 2.1 deg | 1.94 | | | extracted array, sweep_1g0 |
| Largest step, 2.0 GHz, band 3 | 2.1 deg | 2.29 | | | extracted array, sweep_2g0 |
| Duty cycle, 2.0 GHz, codes 0 and 43 held | 47 to 53 % | | 49.06, 49.44 | | extracted array, duty_2g0 |
| Supply current, 1.2 GHz, code 43 | 1.7 mA | 1.12 | | | extracted array, supply |
| Rotation error, k = 0 and 32 of each quadrant | 6 deg | 3.12 | 4.51 | 4.02 | extracted array, rotate |
| CMFB phase margin | 45 deg | 114.5 | 108.4 | 122.5 | extracted array, cmfb |
| CMFB common-mode error | 50 mV | 1.5 | 1.9 | 7.4 | extracted array, cmfb |
| Common-mode step, settling to 5 mV | 16.7 ns | 2.5 | 0 | 4.2 | extracted array, cmfb_step |
| Common-mode step, lasting shift | 50 mV | -35.4 | -14.2 | -38.5 | extracted array, cmfb_step |
| Start-up settling | 100 ns | 58.0 | 64.1 | 49.5 | extracted array, startup |
| Step and hold, 0 to 43 | 0.14 deg | 3.02 | 6.24 | 2.94 | extracted array, step_hold |
| Step and hold, 63 to 0 | 0.14 deg | 22.5 | pulse dropped | 22.1 | extracted array, step_hold_down |
| Headroom of the switching pair, bands 0 and 3 | 85 mV | | 187.9, 186.0 | 89.1, 91.2 | extracted array, headroom |
| Headroom of the PMOS loads, bands 0 and 3 | 85 mV | | 226.6, 237.2 | 87.1, 101.7 | extracted array, headroom |
| Headroom of the unit sources, bands 0 and 3 | 50 mV | | 190.8, 97.6 | 471.5, 352.3 | extracted array, headroom |
| Unit-current spread, 12 samples | 3 % | 1.63 to 2.07 | | | extracted array with wire resistance, dac_units |
| Largest step with mismatch | 2.1 deg | not built | | | model |
| HD3 reduction | 30 dB | not built | | | model |
| Model against transistors | 0.7 deg | not built | | | model |

The array passes its own sign-off (DRC, LVS, extraction, unit spread and the
planted layout fault). Of the interpolator's rows, 13 of 20 are met: the
largest step at 1.0 GHz, the duty cycle, the supply current, the rotation at
every corner, the CMFB rows, the common-mode step, the start-up and the
headroom rows. Three rows stay unmet after at least three recorded attempts
each, with their best figures:

- Largest step at 1.2 GHz, 1.93 degrees at ff (code 7). The attempts were four
  routings of the array's gate lines and a faster comparator first stage (note
  on the larger steps with the drawn array).
- Largest step at 2.0 GHz, 2.29 degrees at tt, in the bow of the static law
  (note on the largest step at 2.0 GHz).
- The own step-and-hold rows. A large code step must move its units within
  about 0.7 ps of the best instant, and static code pins cannot time that
  (note on the residue of a large code step, design review C1 to C6).

The sweep at 1.2 GHz reads below the settled phase of held codes by up to
0.55 degree at tt and 0.71 at ss (code 63; extracted array, hold_1g2 runs against the sweeps of the CI run of commit 161dc7c), against the aim of 0.14 for the
code-change path, after three recorded attempts (note on the sweep phase
against held codes). Fast devices at 1.08 V and 85 C, a crossing outside the
locked corners, leave the pair 82 mV against 85 (crossed-corner note). The design failure notes in
doc/failures/ give the causes and the attempts.

## Set-up

```
make
make test
```

`make` runs the main job, the code sweep at 1.2 GHz at the typical corner with
the real-number model beside it, and prints phase and step for every code and
the model's error. `make test` runs the tcltest cases, draws the DAC unit array
with Magic (`make layout`) and runs `signoff run` on every configuration in
signoff/: signoff/distip.toml judges the whole interpolator and the model
(kind models, with the drawn array extracted) and signoff/distip_dac.toml the
array alone (kind analog: DRC, LVS, extraction and its unit-current spread).

Other targets and commands, outside CI:

| Command | What it runs |
|---|---|
| `make step-hold` | the code-step benches at tt, ss and ff (out of reach, see signoff/pending) |
| `make datasheet-runs` | the supply bench at the four bands, for the datasheet |
| `make plots RUN='...'` | the datasheet plots from the last whole sign-off run and the supply runs |
| `tclsh benches/crossed.tcl BENCH CORNER` | a bench outside the locked corners |
| `signoff sim signoff/distip.toml hold_1g2 --corner tt --at code=0,32,63` | the settled phase and duty of held codes through the decoder |

The model (`model/`) is SystemVerilog with `real` signals, run in Icarus by a
Tcl runner, and is described in the real-number model note. The DISTIP
datasheet in doc/ is written for a designer who integrates the block.

The sign-off command `signoff` is a required tool, installed with the machine
image together with ngspice 45, Magic, Icarus and the IHP SG13G2 PDK under
`$PDK_ROOT`. CI installs Debian's iverilog where Icarus is missing, and
`make plots` installs Debian's gnuplot-nox. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed
off. Until then the open items stand in signoff/pending, which CI prints on
every run. The limits files under signoff/ are copies of the locked limits and
are never edited here.
