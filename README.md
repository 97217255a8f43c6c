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
 code[5:0] -> decoder -> DAC: 64 units, unit j on bus A when j < code      |   (MIM, PMOS loads, CMFB)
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

The figures below come from the whole `signoff run` of commit 4408980, with
every block simulated from its SPICE schematic (no layout is drawn yet) and
the real-number model not yet built. Rows not met stand in signoff/pending.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Largest step, 1.2 GHz, band 1 | 1.9 deg | 2.20 | 11.2 | no value | schematic, sweep_1g2 |
| Largest step, 1.0 GHz, band 0 | 2.1 deg | 2.18 | | | schematic, sweep_1g0 |
| Largest step, 2.0 GHz, band 3 | 2.1 deg | 7.40 | | | schematic, sweep_2g0 |
| Duty cycle, 2.0 GHz, codes 0 and 43 | 47 to 53 % | | 52.7, 55.8 | | schematic, duty_2g0 |
| Supply current, 1.2 GHz, code 43 | 1.7 mA | 1.30 | | | schematic, supply |
| Rotation error, k = 0 and 32 of each quadrant | 6 deg | 3.27 | 3.25 | 6.89 | schematic, rotate |
| CMFB phase margin | 45 deg | 104.8 | 97.6 | 115.4 | schematic, cmfb |
| CMFB common-mode error | 50 mV | 26.0 | 24.4 | 25.9 | schematic, cmfb |
| Start-up settling | 100 ns | 47.1 | 55.7 | 39.5 | schematic, startup |
| Step and hold, 0 to 43 | 0.14 deg | 34.4 | 66.9 | 31.8 | schematic, step_hold |
| Largest step with mismatch | 2.1 deg | not built | | | model |
| HD3 reduction | 30 dB | not built | | | model |
| Model against transistors | 0.7 deg | not built | | | model |

The rotation at tt (the main function at the typical corner), the supply
current, the CMFB rows and the start-up are met. The open causes are written up in the
design failure notes and in the design review.

## Set-up

```
rsync -rl --exclude pending ../shared/lock/ .
make test
```

`make` runs the main job, the code sweep at 1.2 GHz at the typical corner,
and prints phase and step for every code. `make test` runs the tcltest cases
and `signoff run` on every configuration in signoff/.

The sign-off command `signoff` is a required tool, installed with the machine
image together with ngspice 45 and the IHP SG13G2 PDK under `$PDK_ROOT`. Only
a `signoff run` whose last line is `SIGNOFF PASS` is signed off. Until then
the open items stand in signoff/pending, which CI prints on every run.
