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

The figures below come from the CI run of commit 64e80b3 (`.ci/run` in a
fresh clone). The DAC unit array is drawn and extracted (capacitance) in every
bench of the whole interpolator, and with wire resistance in the array's own
row. Every other block is simulated from its SPICE schematic. The model rows
come from the real-number model, whose parameters come from block runs of the
same circuits at the same corner and sample. Rows not met stand in
signoff/pending with their causes.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Largest step, 1.2 GHz, band 1 | 1.9 deg | 1.77 | 1.80 | 1.85 | extracted array, sweep_1g2 |
| Largest step, 1.0 GHz, band 0 | 2.1 deg | 1.86 |  |  | extracted array, sweep_1g0 |
| Largest step, 2.0 GHz, band 3 | 2.1 deg | 2.05 |  |  | extracted array, sweep_2g0 |
| Duty cycle, 2.0 GHz, codes 0 and 43 held | 47 to 53 % |  | 49.18, 49.21 |  | extracted array, duty_2g0 |
| Duty cycle with mismatch, codes 0 and 43, own row (outside CI, CI run of commit c09ad3e) | 47 to 53 % |  | 43.91 to 51.32 (6 samples, 12 figures) |  | extracted array, core without the decoder, duty_core_2g0 |
| Supply current, 1.2 GHz, code 43 | 1.7 mA | 1.354 |  |  | extracted array, supply |
| Rotation error, k = 0 and 32 of each quadrant | 6 deg | 3.32 | 4.33 | 3.79 | extracted array, rotate |
| CMFB phase margin (Tian) | 45 deg | 82.0 | 79.6 | 86.7 | extracted array, cmfb |
| CMFB common-mode error | 50 mV | 1.5 | 1.9 | 7.4 | extracted array, cmfb |
| Common-mode step, settling to 5 mV | 16.7 ns | 1.7 | 1.7 | 1.7 | extracted array, cmfb_step |
| Common-mode step, lasting shift | 50 mV | -31.8 | -28.8 | -34.0 | extracted array, cmfb_step |
| Start-up settling | 100 ns | 51.3 | 65.7 | 42.0 | extracted array, startup |
| Headroom of the switching pair, bands 0 and 3 | 85 mV |  | 187.7, 185.8 | 89.1, 91.0 | extracted array, headroom |
| Headroom of the PMOS loads, bands 0 and 3 | 85 mV |  | 227.7, 237.8 | 86.2, 101.1 | extracted array, headroom |
| Headroom of the unit sources, bands 0 and 3 | 50 mV |  | 183.8, 88.1 | 476.4, 359.0 | extracted array, headroom |
| Headroom of the bias mirrors and cascodes, bands 0 and 3 | 50 mV |  | 22.6, 22.6 | 22.4, 22.4 | extracted array, headroom |
| Unit-current spread, 12 samples | 3 % | 1.63 to 2.07 |  |  | extracted array with wire resistance, dac_units |
| Largest step of the model, nominal (own row) | 1.9 deg | 1.64 |  |  | model |
| Largest step with mismatch | 2.1 deg | 1.60 to 1.73 (12 samples) |  |  | model |
| HD3 reduction with mismatch | 30 dB | 29.9 to 52.0 (6 samples) | 27.3 to 39.4 (6 samples) | 33.4 to 41.5 (6 samples) | model |
| Model against transistors | 0.7 deg | 0.62 |  |  | model against the sweep_1g2 transient |

The array passes its own sign-off (DRC, LVS, extraction, unit spread and the
planted layout fault), and the two planted circuit faults of the interpolator
(the CMFB inputs swapped, one DAC unit at half length) are caught. Every
transistor row of the specification is met at every corner where it is stated,
with the rising sweep and code timing of the datasheet, and so are the model's
step with mismatch and its agreement with the transistors (0.62 degree against
0.7). Three rows are open:

- HD3 reduction with mismatch misses in one sample at tt (29.93 dB) and two at
  ss (27.31 and 29.84 dB). Those samples drive the two halves at unequal duty
  away from 50 %, the cause of the next item.
- The duty cycle with mismatch misses in 5 of 12 figures of six samples at ss
  (43.91 to 51.32 %). Sizing halved the spread of the comparator and buffer.
  A first cut of the reviewed duty-correction loop left one figure of twelve
  outside and met the HD3 row at tt, but it settles too slowly and its
  correction moves the phase by a code-dependent amount, so the 2.0 GHz step
  and the model's agreement missed. It is not in the design (note on the first
  cut of the duty-correction loop), and the row runs with `make duty-mismatch`
  outside CI.
- The margin of the bias mirrors and cascodes is 22 mV against the own row's
  50. Every bias device saturates at every corner and crossing, and more
  margin needs a change of topology.

The benches start with every LO phase high, so the core settles within about
22 cycles at every corner (note on the operating point of the benches), and
the model no longer leans at ss (0.89 degree from the sweep there, against
5.3 before). The CPU time of the CI run was 168.8 minutes against 150 (note on
CPU time, signoff/pending). The stretch rows are not reached (1.85 degrees at
ff against 1.6, and 27.3 dB at ss against 33).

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
| `make duty-mismatch` | the duty at 2.0 GHz and ss with six mismatch samples (unmet, see signoff/pending) |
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
