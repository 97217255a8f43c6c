# Crossed corners

The locked corners tie slow devices to a low supply, cold and worst-case
passives, and fast devices to a high supply, heat and best-case passives. The
ranges of the specification also allow the crossings below, so we ran the
shortest bench of each block once at each of them, outside CI, with
`tclsh benches/crossed.tcl BENCH CORNER ...`. The script writes a deck with the
kit's corner sections, temperature and supply, includes every block from
circuits/ (the DAC as its schematic, not the drawn array), and runs the bench's
own measurement. The runs were made on commit a3910e8 plus the runner fix that
followed it.

| Corner | MOS | Resistors, capacitors | Temperature | Supply |
|---|---|---|---|---|
| ff_low | ff | bcs | 85 C | 1.08 V |
| tt_rc_wcs | tt | wcs | 27 C | 1.20 V |
| tt_rc_bcs | tt | bcs | 27 C | 1.20 V |
| ss_rc_bcs | ss | bcs | -40 C | 1.08 V |
| ff_rc_wcs | ff | wcs | 85 C | 1.32 V |

Slow devices, cold and 1.08 V with worst-case passives is the locked ss corner,
which every CI run covers.

## Results (schematic)

| Bench, figure | Limit | ff_low | tt_rc_wcs | tt_rc_bcs | ss_rc_bcs | ff_rc_wcs |
|---|---|---|---|---|---|---|
| dac_units, mean unit current (uA) | | 3.83 | 3.64 | 3.69 | 3.50 | 3.78 |
| cmfb, phase margin (deg) | at least 45 | 116.7 | 102.2 | 108.6 | 103.3 | 108.5 |
| cmfb, common-mode error (mV) | at most 50 | 25.7 | 25.3 | 27.4 | 26.2 | 23.3 |
| headroom band 3, pair margin (mV) | at least 85 | 21.2 | 82.4 | 88.4 | 153.5 | 26.4 |
| headroom band 3, load margin (mV) | at least 85 | 57.1 | 131.1 | 124.4 | 188.6 | 71.1 |
| headroom band 3, unit margin (mV) | at least 50 | 215.6 | 289.9 | 288.3 | 152.6 | 431.7 |
| supply, code 43 (mA) | 1.7 at tt | 1.20 | 1.26 | 1.24 | 1.10 | 1.42 |
| duty_2g0, code 0 held (%) | 47 to 53 | 50.07 | 49.67 | 49.60 | 51.42 | 49.99 |
| duty_2g0, code 43 held (%) | 47 to 53 | 50.06 | 49.60 | 49.67 | 52.63 | 49.86 |

## What failed

- The headroom of the switching pair is the one row missed at a crossing that
  the locked corners do not already miss. Fast devices at 85 C leave 21 mV at
  1.08 V (ff_low) and 26 mV with worst-case passives (ff_rc_wcs), against
  32 mV at the locked ff corner. tt with worst-case passives leaves 82 mV,
  just under the 85 mV row. The cause is the one of the headroom rows: the
  common-mode window is too narrow at fast corners for the swing of the summing
  nodes. The case is listed in signoff/pending as headroom_crossed.
- Every other block kept working: the CMFB loop stays stable with its operating
  point within 28 mV, the bias and the DAC give their unit current, the
  supply current stays under 1.5 mA, and the output toggles at 2.0 GHz with a
  duty cycle within 47 to 53 % at both held codes. The duty at ss_rc_bcs
  (52.6 % at code 43) is closer to the limit than at the other crossings, and
  the locked ss corner, with worst-case passives, misses it (see the pending
  list).

## Headroom after the wider window

The summing loads, the switching pairs and the CMFB reference were changed
for the headroom rows (note on the common-mode window at ff). The headroom
bench was rerun at every crossing on that design (commit 403dce3, schematic,
band 3):

| Corner | Pair margin (mV) | Load margin (mV) | Unit margin (mV) | Common mode (V) |
|---|---|---|---|---|
| ff_low | 82.3 | 89.0 | 142.9 | 0.837 |
| tt_rc_wcs | 134.2 | 170.2 | 220.4 | 0.898 |
| tt_rc_bcs | 137.3 | 167.1 | 218.5 | 0.900 |
| ss_rc_bcs | 188.8 | 234.7 | 88.3 | 0.739 |
| ff_rc_wcs | 88.1 | 104.5 | 356.9 | 1.061 |

Fast devices at 1.08 V and 85 C still miss the pair row by 3 mV at band 3,
and by 5 mV (pair) and 10 mV (loads) at band 0 in a scratch copy of the
deck. There the body effect is smaller than at 1.32 V and the window is about
155 mV against the 170 mV needed. The case stays listed as headroom_crossed.
The other benches of the table above were not rerun on this design.

## Rerun on the present design

Every bench of the first table was run again at every crossing on commit
93fdd6a (the circuits of commit 161dc7c, DAC as its schematic), with the same
script:

| Bench, figure | Limit | ff_low | tt_rc_wcs | tt_rc_bcs | ss_rc_bcs | ff_rc_wcs |
|---|---|---|---|---|---|---|
| dac_units, mean unit current (uA) | | 3.83 | 3.64 | 3.69 | 3.50 | 3.78 |
| cmfb, phase margin (deg) | at least 45 | 123.7 | 112.2 | 118.0 | 113.6 | 116.8 |
| cmfb, common-mode error (mV) | at most 50 | 9.5 | 1.8 | 1.1 | 2.5 | 8.3 |
| headroom band 3, pair margin (mV) | at least 85 | 82.3 | 134.2 | 137.3 | 188.8 | 88.1 |
| headroom band 3, load margin (mV) | at least 85 | 89.0 | 170.2 | 167.1 | 234.7 | 104.5 |
| headroom band 3, unit margin (mV) | at least 50 | 142.9 | 220.4 | 218.5 | 88.3 | 356.9 |
| supply, code 43 (mA) | 1.7 at tt | 1.08 | 1.13 | 1.11 | 0.98 | 1.27 |
| duty_2g0, code 0 held (%) | 47 to 53 | 49.59 | 49.57 | 49.49 | 49.27 | 49.63 |
| duty_2g0, code 43 held (%) | 47 to 53 | 49.61 | 49.34 | 49.58 | 49.31 | 49.71 |

The pair headroom with fast devices at 1.08 V and 85 C (82.3 mV against 85) is
still the one miss, and stays listed as headroom_crossed. Every other figure
is within its limit at every crossing, and the duty at 2.0 GHz now sits within
0.8 % of 50 % at all of them.


## Bias and CMFB loop after the bias change

The bias block was resized (note on the bias cascodes) and the cmfb testbench
now reads the loop gain with Tian's method (note on the CMFB loop gain). The
headroom and cmfb testbenches were run at every crossing on commit a988d89 with
the same script (band 3, DAC as its schematic):

| Testbench, figure | Limit | ff_low | tt_rc_wcs | tt_rc_bcs | ss_rc_bcs | ff_rc_wcs |
|---|---|---|---|---|---|---|
| headroom, bias margin (mV) | at least 50 | 22.2 | 35.9 | 22.0 | 19.1 | 17.9 |
| headroom, iref pin (V) | | 0.530 | 0.572 | 0.567 | 0.607 | 0.535 |
| headroom, unit current (uA) | 6 | 5.86 | 5.84 | 5.84 | 5.80 | 5.88 |
| headroom, pair margin (mV) | at least 85 | 82.1 | 134.2 | 137.3 | 188.8 | 88.0 |
| cmfb, phase margin (deg) | at least 45 | 87.5 | 81.3 | 83.3 | 80.9 | 84.3 |
| cmfb, crossover (MHz) | | 33.8 | 35.9 | 39.4 | 43.4 | 32.8 |
| cmfb, common-mode error (mV) | at most 50 | 9.5 | 1.8 | 1.1 | 2.5 | 8.3 |

Every bias device stays in saturation at every crossing, with less than the
50 mV of the locked row, as at the locked corners. The CMFB loop has one unity
crossing at each of them.
