# Common-mode window of the summing core at ff

The summing common mode is held by the CMFB at vcmref, which a replica of the
switching device places below vdd. Two devices bound the window. The
conducting switching device has its gate at vdd and its source one Vgs below
it, so the summing node must sit at least Vdsat above that source. The PMOS
loads need at least their own Vdsat below vdd. Each must keep 85 mV more, half
the summing swing, so the window is

    Vgs(switch) - Vdsat(switch) - Vdsat(load) >= 170 mV

with the common mode placed in its middle. The rows headroom_pair and
headroom_load check this at the DC point of the headroom testbench (code 32,
I high and Q low) at ss and ff, bands 0 and 3.

## Cause

Every figure below is from `signoff sim` of the headroom testbench, with the
DAC array extracted (capacitance) and the other blocks from their schematics,
unless a line says otherwise. Run at ff, band 3, on commit 0b8eb90:

| Device | Current (uA) | Vgs (V) | Vds (V) | Vdsat (V) | Margin (mV) |
|---|---|---|---|---|---|
| Main switching device (xmpp) | 239 | 0.572 | 0.308 | 0.199 | 109 |
| Crossed switching device (xmxp) | 33 | 0.453 | 0.189 | 0.157 | 32 |
| Fixed load (xmlfp) | 201 | 0.444 | 0.264 | 0.199 | 65 |
| CMFB load (xmlcp) | 71 | 0.437 | 0.264 | 0.195 | 68 |

The summing common mode was 1.056 V and vcmref 1.085 V.

- The device with the least margin is the crossed switching device, which
  carries only the keep-alive current. The main device of integrator A carries
  the same current at code 0, so it is a real case and not one of this
  testbench alone.
- At 85 C the kit's PSP model puts Vdsat near 5 kT/q (0.15 V) even in weak
  inversion, and the 15u pair at 33 uA sits close to its threshold. Vgs - Vdsat
  of the crossed device was 0.296 V at band 3 and 0.269 V at band 0.
- The PMOS threshold is 0.295 V at ff, so the 2u x 0.3u load units at 3.8 to
  6.3 uA ran 0.1 to 0.15 V above it, with a Vdsat of 0.17 to 0.2 V.
- The window was 97 mV at band 3 and 95 mV at band 0 against 170 mV.
- At ff with 1.08 V (crossed corner ff_low) the source of the crossed device
  sits lower, at 0.60 V against 0.82 V at ff in a run of attempt 3 below. The
  body effect is smaller and the threshold 19 mV lower, which is why that
  corner was the worst.

## Device sweeps

A scratch deck of one NMOS at ff, 85 C, with its gate at 1.32 V, its drain at
1.1 V and its source current forced, gave Vgs - Vdsat as follows:

| NMOS | 15 uA (mV) | 33 uA (mV) | Vgs at 435 uA (V) |
|---|---|---|---|
| 15u x 0.13u, 4 fingers (as drawn) | 262 | 291 | 0.622 |
| 15u x 0.2u, 4 fingers | 225 | 252 | 0.591 |
| 15u x 0.3u, 4 fingers | 199 | 225 | 0.588 |
| 15u x 0.13u, 16 fingers | 280 | 310 | 0.649 |
| 7.5u x 0.13u, 2 fingers | 287 | 318 | 0.702 |
| 7.5u x 0.13u, 8 fingers | 306 | 337 | 0.731 |
| 6u x 0.13u, 6 fingers | 314 | 345 | 0.762 |
| 5u x 0.13u, 6 fingers | 323 | 354 | 0.794 |

- A longer channel lowers the threshold (reverse short-channel effect), so the
  minimum length is the best.
- Fingers of about 1u raise the threshold by about 15 mV over 3.75u fingers.
- A narrower device runs at a higher current density, which adds about 25 mV
  per halving, but it also raises Vgs at the full bus current and lowers the
  bus, which the DAC unit sources must work under at ss.

A PMOS load unit at ff, 85 C, mirrored at its unit current, gave a Vdsat of
0.196 V (2u), 0.170 V (4u) and 0.154 V (8u) at 6.3 uA, and 0.178, 0.158 and
0.146 V at 4 uA, all 0.3u long. The finger width made no difference. Longer
units were worse, and 0.2u gained 4 mV.

## Fix

- Loads of 8u x 0.3u a unit (fixed loads, CMFB loads and both diodes, with the
  same finger counts as before), so the loads sit deep in weak inversion.
- Switching pairs of 6u x 0.13u in six 1u fingers.
- Summing MIM cut from 200 fF to 80 fF a node, because the wide loads add about
  130 fF. The node capacitance at the headroom operating point (AC at 1 GHz)
  is 336 to 352 fF, against 327 to 365 fF before.
- vcmref sits 0.54 of the replica Vgs below vdd (216 and 184 kohm), with the
  replica resistors raised from 2 x 100 to 400 kohm in all so that they draw
  about 1 uA of the replica's unit. This puts the common mode near the middle
  of the window at ff.
- The fixed-load diode carries 8 units instead of 4. With the wide loads the
  summing common mode pulls vbp through the load Cgd, which acts as extra
  common-mode capacitance, and the CMFB crossover had dropped from 59 to
  26 MHz. The larger diode brings it back to 36 MHz.

## Attempts

Pair and load margins in mV. ff_low is fast devices, best-case passives, 85 C
and 1.08 V, run with `tclsh benches/crossed.tcl headroom ff_low` (whole
circuit from its schematics, band 3). Each attempt adds to the one before it
unless it says otherwise.

| Attempt | Change | ff, band 0 | ff, band 3 | ss, band 0 | ss, band 3 | Unit, ss, band 3 | ff_low, band 3 |
|---|---|---|---|---|---|---|---|
| 0 | as drawn (commit 0b8eb90) | 40.2 / 54.9 | 31.7 / 65.1 | 154.8 / 191.9 | 147.8 / 195.4 | 160.5 | 21.2 / 57.1 |
| 1 | loads 8u a unit | 59.5 / 62.4 | 54.4 / 83.8 | 166.0 / 203.4 | 160.0 / 218.4 | 160.8 | 45.0 / 73.4 |
| 2 | pairs 7.5u, two fingers | 87.2 / 60.0 | 83.5 / 80.9 | 185.6 / 200.9 | 180.6 / 215.0 | 132.7 | 74.4 / 69.8 |
| 3 | pairs 7.5u, eight fingers | 107.2 / 58.7 | 103.8 / 79.3 | 209.9 / 198.7 | 205.2 / 212.5 | 112.6 | 93.8 / 68.0 |
| 4 | pairs 6u, six fingers; replica resistors 2 x 200 kohm | 102.7 / 72.3 | 106.1 / 85.7 | 208.0 / 205.6 | 207.1 / 215.4 | 98.4 | 96.5 / 73.8 |
| 5 | MIM 80 fF; vcmref at 0.53 | 92.6 / 83.3 | 95.0 / 97.6 | 193.0 / 221.2 | 191.4 / 231.6 | 97.8 | 85.9 / 85.1 |
| 6 | vcmref at 0.54 | 89.1 / 87.1 | 91.1 / 101.7 | 187.9 / 226.6 | 186.0 / 237.2 | 97.6 | 82.3 / 89.0 |
| 7 | fixed-load diode at 8 units | 89.1 / 87.1 | 91.2 / 101.7 | 187.9 / 226.6 | 186.0 / 237.2 | 97.6 | 82.3 / 89.0 |
| 8 | second restoring inverter 3.2u against 0.4u | 89.1 / 87.1 | 91.2 / 101.7 | 187.9 / 226.6 | 186.0 / 237.2 | 97.6 | 82.3 / 89.0 |

What each step moved:

- Attempt 1 lowered the load Vdsat by 28 mV at band 0 and 43 mV at band 3, and
  the tighter CMFB moved the common mode up by about 25 mV, close to vcmref.
- Attempts 2 to 4 raised the pair margin at ff, band 3 from 54 to 84, 104 and
  106 mV, and each cost unit headroom at ss, band 3 (160 to 98 mV at code 32).
- Attempt 4 brought the replica to about the current density of the crossed
  device. The window was then 175 mV at ff, band 0 and 192 mV at band 3, with
  the common mode 15 and 10 mV too high.
- Attempts 5 and 6 moved the common mode down. Attempt 6 meets both rows at
  ss and ff, bands 0 and 3, and attempts 7 and 8 keep those figures.
- Attempt 8 does not touch the DC point. It undoes most of what the narrow
  pairs did to the phase law (see below).

## Remaining margins

The rows are met, but thinly at ff, band 0 (2 to 4 mV), because the window
there is 176 mV against the 170 mV needed. The crossed corners leave the
following (schematic, attempt 8):

| Corner | Pair (mV) | Load (mV) | Unit (mV) | Common mode (V) |
|---|---|---|---|---|
| ss_cold (the locked ss corner) | 186.0 | 237.2 | 97.6 | 0.738 |
| ff_low | 82.3 | 89.0 | 142.9 | 0.837 |
| tt_rc_wcs | 134.2 | 170.2 | 220.4 | 0.898 |
| tt_rc_bcs | 137.3 | 167.1 | 218.5 | 0.900 |
| ss_rc_bcs | 188.8 | 234.7 | 88.3 | 0.739 |
| ff_rc_wcs | 88.1 | 104.5 | 356.9 | 1.061 |

ff_low at band 0 (the same deck with band 0, scratch run) gave 79.8 mV for the
pair and 74.7 mV for the loads, against 29.7 and 46.5 mV as drawn. Fast
devices at 1.08 V are not a locked corner, and there the window is still
about 155 mV.

The DC common mode over the locked corners is 0.738 V (ss, band 3) to 1.088 V
(ff, band 0), against 0.744 to 1.092 V as drawn.

Narrow pairs cost headroom of the unit sources at high codes. A scratch run
at ss, band 3, code 63, with sp and sn held at 0.74 V by ideal sources (the
differential DC point of that code collapses otherwise), left unit 0 with
45 mV above saturation, against 137 mV as drawn. The unit row (50 mV) is taken
at code 32, where 97.6 mV is left.

## Other rows

These are `signoff sim` runs of attempt 8 (DAC array extracted), against the
CI run of commit 02b00c2, which has the same circuits as commit 0b8eb90.

| Testbench, figure | Corner | As drawn | Attempt 8 |
|---|---|---|---|
| cmfb, phase margin (deg) | tt, ss, ff | 104.7, 97.5, 115.3 | 114.3, 107.8, 122.5 |
| cmfb, common-mode error (mV) | tt, ss, ff | 26.0, 24.4, 25.9 | 1.5, 1.9, 7.4 |
| cmfb, crossover (MHz) | tt | 58.8 | 36.0 |
| cmfb_step, settling (ns) | tt, ss, ff | 1.7, 0.8, 1.7 | 2.5, 0, 4.2 |
| cmfb_step, shift (mV) | tt, ss, ff | -34.0, -32.3, -34.1 | -35.7, -13.3, -38.7 |
| supply (mA) | tt | 1.25 | 1.06 |
| rotate, phase error (deg) | ff | 7.70 | 5.70 |
| startup, settling (ns) | tt | 49.6 | 55.4 |

The crossover at tt as drawn (58.8 MHz) is from a `signoff sim` of commit
0b8eb90. Attempt 6, with the fixed-load diode at 4 units, gave a crossover of
26 MHz and a settling time of 10 ns at tt.

Note that the common-mode error at tt (1.53 mV) is now small enough that
`signoff sim` reports the cmfb_operating_point row as not measured, taking
the figure for one printed without its unit prefix. The figure is in mV.

## Phase law

The registered law_1g2 testbench at tt ran out of its 30 minutes after code 56
in a `signoff sim` of attempt 6 on the shared machine. The runs below are a
scratch copy of its deck and netlist (tt, 1.2 GHz, band 1, core without the
decoder, DAC array extracted) holding codes 0, 8, 16, 24, 32, 40, 43, 48, 56
and 64, with the project's law measurement. Deviation from the straight line
in degrees:

| Design | 8 | 16 | 24 | 32 | 40 | 43 | 48 | 56 | Largest mean step (deg) |
|---|---|---|---|---|---|---|---|---|---|
| As drawn | 1.74 | 3.59 | 4.16 | 5.13 | 5.74 | 6.01 | 5.85 | 4.24 | 1.64 (codes 8 to 16) |
| Attempt 7 | 0.76 | 2.06 | 3.04 | 4.93 | 6.53 | 7.02 | 6.96 | 4.84 | 1.64 (codes 24 to 32) |
| Attempt 8 | 1.06 | 2.05 | 2.77 | 4.33 | 5.77 | 6.12 | 6.30 | 4.45 | 1.60 (codes 24 to 32) |

Runs of codes 0, 32 and 43 alone separated the causes:

| Design | 32 | 43 |
|---|---|---|
| Attempt 7 with the 15u pairs as drawn | 4.82 | 6.10 |
| Attempt 7 with the second inverter at 4u against 0.5u | 4.68 | 6.57 |
| Attempt 8 (3.2u against 0.4u) | 4.33 | 6.12 |

The new loads, MIM and reference leave the law as it was. The narrow pairs
added about a degree near code 43, because the restoring inverter, sized for
15u gates, drove the smaller gates with faster edges. Scaling it with the pair
width removes most of that. With attempt 8 the largest mean step falls from
1.64 to 1.60 degrees and the law bulges less below code 40, but the bow grows
from 6.01 degrees (code 43) to 6.30 degrees (code 48).

## Open

- The margins at ff, band 0 are 2 to 4 mV, so a later change that moves the
  common mode by a few mV, or the threshold of the switching device, can
  lose the rows again.
- At fast devices and 1.08 V the pair keeps 80 to 82 mV. Another 10 to 20 mV
  of window would need a pair gate drive below vdd at fast corners, for
  example a regulated rail for the restoring inverters. We have not tried it,
  because the rail must source the gate charge of all four pair gates (about
  0.3 mA at 2 GHz, estimated as C V f), and the DAC units at ss, band 3 have
  little room left for a lower bus.
- The unit sources keep 45 mV at code 63, ss, band 3 (scratch run above).
- Not run with the new sizes: the sweeps, rotate at tt and ss, start-up at ss
  and ff, duty_2g0 and the step testbenches, and the law at ss and ff.
