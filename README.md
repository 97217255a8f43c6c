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

The figures below come from the CI run of commit CICOMMIT (`.ci/run` in a
fresh clone). The DAC unit array is drawn and extracted (capacitance) in every
bench of the whole interpolator, and with wire resistance in the array's own
row. Every other block is simulated from its SPICE schematic. The model rows
come from the real-number model, whose parameters come from block runs of the
same circuits at the same corner and sample. Rows not met stand in
signoff/pending with their causes.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
ROWS

The array passes its own sign-off (DRC, LVS, extraction, unit spread and the
planted layout fault), and the two planted circuit faults of the interpolator
(the CMFB inputs swapped, one DAC unit at half length) are caught. SUMMARY

The design failure notes in doc/failures/ give the causes and the attempts,
and the design review in doc/ keeps the findings of each review with the run
that covers them.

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
