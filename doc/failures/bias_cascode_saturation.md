# Bias cascodes out of saturation

The bias block mirrors iref through an NMOS low-voltage cascode into a PMOS
low-voltage cascode reference, whose legs feed the DAC reference diode (vbn)
and the comparator (ibc). Each cascode gate was set by the reference current
in a 10 kohm rhigh resistor, meant to give 0.2 V.

## Cause

A DC run of distip_bias alone (scratch deck, the circuits of commit 3b075b9,
band 3, schematic, 1 Mohm shunt on iref as in the benches) gave:

| Corner | Resistor drops (V) | iref pin (V) | ibc (uA) | Unit (uA) | Worst devices, Vds - Vdsat (mV) |
|---|---|---|---|---|---|
| tt | 0.238, 0.239 | 0.612 | 4.87 | 5.85 | xmnc0 -13, xmp0 25 |
| ss | 0.342, 0.324 | 0.768 | 4.55 | 5.46 | xmnc1 -176, xmpc5 -55, xmpc4 -41, xmpc3 -23, xmnc0 -3 |
| ff | 0.159, 0.161 | 0.483 | 5.07 | 6.09 | xmp0 -61, xmpb -51, xmp12 -51, xmnc0 -39, xmn0 -19 |

Three things go wrong at once.

- rhigh is 25 % high at ss and 25 % low at ff, and its drop moves with
  temperature too, so the cascode gates are 0.16 to 0.34 V from their diodes.
  At ss the NMOS copy (xmn1, xmnc1) works into pref, which sits one PMOS Vsg and
  one resistor drop below vdd. With 1.08 V that left xmnc1 13 mV, and the copy
  current fell 5 %, which is most of the 7 % shortfall of every bias current.
- The diode side of each low-voltage cascode closes over both devices, so
  mirror and cascode share one Vgs. At ff and 85 C the NMOS threshold is about
  0.12 V and the PSP model's Vdsat does not fall below about 0.135 V even in weak
  inversion. An 8u x 2u mirror in weak inversion had only 0.10 V of Vgs - Vdsat,
  less than its cascode needs.
- The narrow PMOS cascodes (0.5u fingers in the legs) ran at a high Vsg, so
  the drop in rpref had to be large and came out of the NMOS copy's headroom.

## Fix

The change keeps the topology and resizes it. Figures are from the same
scratch DC run on the circuits of commit a988d89.

- rppd replaces rhigh. Its sheet spread is ±10 % and its temperature
  coefficient small, so each drop stays within about 15 % over every corner.
- The input mirror is a narrow, strongly inverted 2u x 1.5u device, with
  Vgs - Vdsat of 0.19 V at ff, and the NMOS cascodes are 64u x 0.5u in weak
  inversion. Their gate offset is 1.5 kohm (about 30 mV).
- The PMOS cascodes are 3 fingers of 1u x 0.2u a unit, so their Vsg is low and
  rpref is 6.5 kohm (0.11 to 0.14 V).
- The band switches are 8u wide. With 2u they dropped 0.2 V or more while
  passing vbn (about 0.45 V), which took the leg cascodes at ss into triode.

| Corner | Input mirror and cascodes (mV) | PMOS mirrors (mV) | PMOS cascodes (mV) | iref pin (V) | ibc (uA) | Unit, band 3 (uA) |
|---|---|---|---|---|---|---|
| tt | 33.7 | 32.2 | 164.6 | 0.570 | 4.87 | 5.84 |
| ss | 22.6 | 39.2 | 146.7 | 0.612 | 4.82 | 5.79 |
| ff | 22.4 | 22.5 | 51.3 | 0.530 | 4.90 | 5.89 |
| ff_low | 22.4 | 22.2 | 51.5 | 0.530 | 4.88 | 5.86 |
| tt_rc_wcs | 35.9 | 42.4 | 154.2 | 0.572 | 4.86 | 5.84 |
| tt_rc_bcs | 31.5 | 22.0 | 175.0 | 0.567 | 4.87 | 5.85 |
| ss_rc_bcs | 19.3 | 19.1 | 166.4 | 0.607 | 4.83 | 5.80 |
| ff_rc_wcs | 17.9 | 42.8 | 30.6 | 0.535 | 4.90 | 5.88 |

The crossed corners are those of the crossed-corner note. Every bias device
is now in saturation at every corner. The bias currents are 2 to 3.5 % below
their targets of 5 and 6 uA. At tt the 1 Mohm shunt of the benches takes
0.57 uA (2.9 %) of iref, so the mirror ratios themselves are within about
0.5 %. The spread of ibc over the corners fell from 11 % to 1.6 %. The iref
pin sits at 0.53 to 0.61 V, against 0.48 to 0.77 V before.

## Start-up

The first resize used 6 fingers of 1u x 0.5u a unit for the PMOS cascodes.
Their gates put about 3 pF on pref, which charges through rpref, and the
start-up bench settled in 99.7 ns at tt (commit 5632e21, limit 100 ns)
against 58.0 ns before. A scratch transient of the bias alone at tt (10 ns
supply ramp, vbn loaded with the gates of 100 units) showed pref settling
with a time constant of about 26 ns. We timed how long vbn and ibc took to
come within 0.5 mV and 1 mV of their final values:

| Bias | Settling (ns) |
|---|---|
| As drawn | 64 |
| 6 fingers of 1u x 0.5u a unit | 172 |
| 4 fingers of 1u x 0.3u a unit | 92 |
| 3 fingers of 1u x 0.25u a unit | 74 |
| 3 fingers of 1u x 0.2u a unit (chosen) | 68 |

The short cascodes cost about 12 mV of the PMOS mirrors' margin at ff. With
them the start-up bench settles in 52.2 ns at tt, 59.9 ns at ss and 42.0 ns
at ff (signoff sim, commit a988d89), against 58.0, 64.1 and 49.5 ns in the CI
run of commit f216d24.

## Margin left

The headroom row headroom_bias asks 50 mV of every conducting bias mirror and
cascode, the margin of the DAC unit sources. The headroom bench gives 22.6 mV at
ss and 22.4 mV at ff, in both bands (signoff sim at ss and ff, commit a988d89,
DAC array extracted), so the row is not met.

The limit is the diode side of the NMOS input cascode at ff. Its two devices
share the mirror's Vgs, so their margins add up to Vgs - Vdsat(mirror) -
Vdsat(cascode), about 0.19 - 0.135 = 0.055 V. A stronger mirror gives more
Vgs - Vdsat, but its larger Vdsat is taken from the copy's stack below pref,
which at 1.08 V must also hold the PMOS Vsg and the rpref drop. The PMOS
diode side has the same bound at ff, about 0.075 V for two devices.

Attempts, each the smallest margin over the eight corners of the table:

| Attempt | Smallest margin (mV) |
|---|---|
| As drawn, rhigh 10 kohm | -176 (xmnc1, ss) |
| rppd 10 kohm, other sizes as drawn | -83 (xmnc0, ff_rc_wcs) |
| 2u x 2u input mirror, 64u cascodes, rppd 5 and 6 kohm | -40 (xmnc0, ff_rc_wcs) |
| 160 random size sets (mirror width, cascode width, both resistors, PMOS cascode and finger widths) | best 9 |
| 64 sets around the best of those | best 16 |
| Chosen set, rerun alone, with the short PMOS cascodes of the start-up section | 17.9 (xmnc0, ff_rc_wcs), 22.4 at the locked corners |

The searches ran two size sets at a time in one folder, so a few of their
decks may have been overwritten by the other set. Only the chosen set is quoted
above, from a run of its own.

Fifty millivolts for both devices of a cascoded diode needs a change of
topology: reference diodes without a cascode, whose copies get their Vds from
a replica-biased cascode, or a level shift between the cascode drain and the
mirror gates.
