# Real-number model

The model predicts the phase of every code of one quadrant at 1.2 GHz, band 1,
and the HD3 reduction of two matched SCPA halves driven by it. It is written in
SystemVerilog with `real` signals (`model/distip_model.sv`) and runs in Icarus
(`iverilog -g2012`). The Tcl runner `model/run.tcl` makes its parameters from
block runs at the corner and sample it is given, writes them to a parameter
file and runs the model.

## Phase law

The phase of code k in quadrant q is

    phase(k) = phi0 + 90 q + 90 W(k) / W(64) + s(k)

- W(k) is the sum of the first k unit currents from the DC run of the sample,
  so a sample's unit mismatch enters the law through W alone.
- phi0 is the measured phase of code 0.
- s(k) is a natural cubic spline through the residuals of the measured codes,
  r(m) = phase(m) - phi0 - 90 Wn(m) / Wn(64), where Wn comes from the DC run
  without mismatch. The transient that measures the codes also runs without
  mismatch, so its residuals are taken against its own DAC.

The duty of each code is interpolated linearly between the measured codes.
The largest step is the largest |phase(k) - phase(k - 1)| for k = 1 to 63.

## HD3 prediction

Two behavioural SCPA halves of equal amplitude follow their LO, each high for
its duty around the centre of its pulse. The first half runs on code 0 and the
second on code c. The harmonic meter reads the fundamental and the third
harmonic of their sum over one LO period. Both halves are piecewise constant,
so each Fourier coefficient is the sum over the edges of the jump times
exp(-j n w t), divided by j 2 pi n. The meter is exact up to the 1 fs time
step of the model.

The HD3 reduction is HD3 of the two halves in phase (both on code 0) over HD3
at code c, in dB, which is Eq. 2.18 of Design of Spectral Filtering Wireless
Transmitters (Section 2.4) for ideal halves. The model reports the best code
over the quadrant, which always lies next to 60 degrees.

## Parameters

| Parameter | Block run | Devices |
|---|---|---|
| Unit currents of W(k) | DC, bias and DAC, each unit steered to bus A in turn, buses held at 0.4 V (`model/units.spice`) | the corner with the sample's mismatch |
| Unit currents of Wn(k) | the same DC run | the corner without mismatch |
| phi0, measured phases and duties | transient of the core without the decoder (`model/core.spice`), described below | the corner without mismatch |

Every `model` run, nominal or sample, makes its own DC runs and its own
transient, because benches share no results. A nominal run uses one DC run for
both W and Wn. The nominal header is the bench header with the mismatch
libraries replaced by the corner's own.

The runner fails with a message on a failed simulation, an error in a log, a
missing measurement, a window that is not a scheduled code, a missing or
garbled parameter file, and a code outside 0 to 63.

## Block run of the core

The core is the bias, the DAC (drawn and extracted), both integrators, the
summer, the comparator and the buffer into the PA LO driver, driven by the LO
through 50 ohm with 40 ps edges as in the other benches. The decoder is left
out. Each steering gate is driven through 1 kohm from a source per code change
with 40 ps edges, which moves the units 117 ps after the lo_ip source edge, as
the decoder does in the sweeps.

One transient holds code 0 from the operating point and then steps up through
the measured codes. Each code is read in the last cycle of its hold:

| Code | 0 | 12 | 24 | 34 | 40 | 46 | 54 | 63 |
|---|---|---|---|---|---|---|---|---|
| Cycles held | 28 | 4 | 4 | 4 | 4 | 4 | 4 | 4 |

Twenty held codes from their own operating points cost about 20 times the
settling of one, so we measured how fast a code settles before choosing the
schedule. The runs below are scratch decks of this core at tt (work tree of
branch model, schematic blocks with the extracted array):

- From the operating point, code 0 reads 66.8 degrees after 15 cycles, 69.85
  after 24, 70.09 after 27 and 70.14 after 30, then falls by about 0.01 degree
  a cycle while vbn settles. The comparator's coupled inputs and vbn are the
  slow nodes. Starting the four LO phases at vdd/2, or with lo_in and lo_qn
  high, did not shorten the settling (66.84 and 66.69 degrees at cycles 15
  and 16 against 66.80), so the LO starts as in the other benches.
- After a step of 8 to 16 codes the reading comes within about 0.1 degree of
  its final value in the fourth cycle, and after a step of one code in the
  third. A code read in the third cycle after a 6-code step (40 and 46) read
  about 0.45 degree lower than in the fourth.

[AGREEMENT AND CPU FIGURES FOLLOW]
