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

RESULTS_TABLE

## Set-up

```
make
make test
```

`make` runs the main job, the code sweep at 1.2 GHz at the typical corner,
and prints phase and step for every code. `make test` runs the tcltest cases,
draws the DAC unit array with Magic (`make layout`) and runs `signoff run` on
every configuration in signoff/: signoff/distip.toml judges the whole
interpolator (kind models, with the drawn array extracted) and
signoff/distip_dac.toml the array alone (kind analog: DRC, LVS, extraction and
its unit-current spread). `tclsh benches/crossed.tcl BENCH CORNER` runs a bench
outside the locked corners.

The sign-off command `signoff` is a required tool, installed with the machine
image together with ngspice 45, Magic and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed
off. Until then the open items stand in signoff/pending, which CI prints on
every run. The limits files under signoff/ are copies of the locked limits and
are never edited here.
