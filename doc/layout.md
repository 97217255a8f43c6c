# DAC unit array layout

The DAC cell `distip_dac` is drawn by layout/distip_dac.tcl, which Magic runs in batch with the kit's rc file (`make layout`). Every transistor comes from the kit's Magic generator for sg13_lv_nmos, and the wiring is painted by a few loops. The script writes build/layout/distip_dac.gds and its .mag files, and prints the unit order and the pitch.

![Drawn layout of distip_dac: active, poly and metal1 to metal5](distip_dac_layout.png)

The picture is drawn from the GDS of `make layout-picture` (layout/picture.py, KLayout), so it shows the drawn layout and no simulation.

## Floorplan

The cell is a grid of 10 by 12 slots of 14.74 x 7.31 um, 147.4 x 87.7 um in all (12,935 um²).

- Rows 1 to 8 and columns 1 to 8 hold the 64 units.
- Rows 0 and 9 and columns 0 and 9 are a ring of dummy units. Every terminal of a dummy is tied to vss on metal1, so LVS drops them, and the extracted netlist keeps them as devices with all four terminals on vss.
- Row 10 holds the keep-alive sources into busa (left five slots) and busb (right five), row 11 those into tailna and tailnb. Each keep-alive source is five fingers of the unit source, one finger a slot.

Each slot has a channel of 20 metal3 tracks on its left and the unit on its right. The unit source sits at the bottom, and its drain goes straight up on metal2 to the sources of the two steering devices above it. The bus A device is on the left, the bus B device on the right and mirrored, so their sources face each other. Each steering drain leaves on metal1 through an L-shaped stub of the same length (0.5 um out, then 1.5 um down for bus A or up for bus B) to a via stack up to metal5.

- Gate lines: track 0 of a channel carries vss, track 1 vbn, and tracks 2 and 19 are vss shields over the whole height. A unit in the lower half (row r from 0 to 3) takes tracks 2r + 3 (sa) and 2r + 11 (sb) of its column down to the bottom edge. A unit in the upper half takes tracks 2q + 4 (sa) and 2q + 12 (sb), with q = 7 − r, up to the top edge. The two units of a pair therefore use the same q.
- Every gate line is 45.21 um of 0.2 um metal3, which is what a line from the top edge needs to reach the lowest unit row of the upper half. Every gate track carries a vss shield where its own line is absent, tied to the tap rail of row 0 (even tracks) or row 11 (odd tracks). A line therefore has a shield or, where the two halves overlap, a line of the other half on either side. The extraction gives 17.8 to 18.9 fF on every line, 0.6 to 1.3 fF of it to the lines of other units and 0.5 to 1.1 fF between the sa and sb of one unit.
- vss mesh: a p+ tap rail with metal1 under every slot row, joined by a metal3 track in every channel.
- vbn mesh: a metal1 rail through the gate contacts of every row of sources, joined by a metal3 track in channels 1 to 9. The rails stop short of the dummies.
- Buses: bus A and bus B are each a three-level H-tree from the array centre to the 64 stubs, horizontal on metal4 and vertical on metal5, so every unit sees the same wire length on either bus. Tree B is tree A moved by the offset between the two stubs (2.82 um across, 3.0 um up). A 0.6 um metal5 strap takes each root to the top edge and picks up its keep-alive fingers on a metal4 line in row 10.

## Ports

| Port | Layer | Where |
|---|---|---|
| sa0..sa63, sb0..sb63 | metal3 | bottom edge for units in rows 0 to 3, top edge for rows 4 to 7, in the channel of the unit's column |
| vss, vbn | metal3 | bottom edge, first two tracks of column 1 (each is a mesh) |
| busa, busb | metal5 | top edge, 0.6 um straps |
| tailna, tailnb | metal2 | left and right edge, row 11 |

## Unit order

Unit j is on bus A when j < k. The units are placed in point-symmetric pairs (j = 2m and 2m + 1), so the units on bus A have their centroid exactly at the array centre at every even code. A pair is placed only where the odd code before it stays within the error of a single unit, and among those places the script takes the one that keeps the running sum of squared distances closest to the array's mean, which balances a quadratic gradient along the code.

| Row | Col 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| 7 | 61 | 49 | 33 | 11 | 5 | 29 | 45 | 7 |
| 6 | 57 | 19 | 13 | 31 | 27 | 9 | 15 | 53 |
| 5 | 41 | 21 | 43 | 51 | 47 | 3 | 17 | 37 |
| 4 | 25 | 39 | 59 | 63 | 1 | 55 | 35 | 23 |
| 3 | 22 | 34 | 54 | 0 | 62 | 58 | 38 | 24 |
| 2 | 36 | 16 | 2 | 46 | 50 | 42 | 20 | 40 |
| 1 | 52 | 14 | 8 | 26 | 30 | 12 | 18 | 56 |
| 0 | 6 | 44 | 28 | 4 | 10 | 32 | 48 | 60 |

The centroid error is zero at every even code. At odd codes it is at most 8.23 um, reached at code 7. The running excess of squared distance is at most 32 unit pitches squared.

## Checks

The figures below come from `signoff run signoff/distip_dac.toml` on commit 74af533 and from `signoff extract signoff/distip.toml distip_dac` on the same GDS. The whole run ended in SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, kit's KLayout deck | no violation (density and antenna rules not run) |
| LVS, netgen | 330 devices and 198 nets match uniquely |
| Extraction, capacitance only | 2929 fF of wiring |
| unit_spread, 12 mismatch samples at tt, band 1, extracted | 1.63 to 2.07 % (the specification's limit is 3 %) |
| Planted fault tests/faults/bus_b_leaf_down.patch | caught by LVS (busa and busb shorted) |

## Extracted wire capacitance

From the extracted netlist (wiring only, device capacitance is in the models):

| Net | Total | To vss | To the other bus | To vbn | To gate lines | Schematic estimate |
|---|---|---|---|---|---|---|
| busa | 116.5 fF | 60.4 fF | 24.7 fF | 8.6 fF | 16.0 fF | none |
| busb | 113.6 fF | 57.3 fF | 24.7 fF | 7.7 fF | 18.3 fF | none |
| vbn | 514.1 fF | 473.4 fF | | | 6.3 fF | none |
| tailna | 10.2 fF | 8.0 fF | | 1.4 fF | 0.8 fF | |
| tailnb | 9.2 fF | 7.1 fF | | 1.5 fF | 0.6 fF | |
| each of sa0..sa63, sb0..sb63 | 17.8 to 18.9 fF | | | | | 2 fF in the decoder |

Each H-tree is about 800 um of metal4 and metal5 and its strap about 50 um, so each bus carries about five times the 20 fF once estimated. An earlier cut of the script, with 0.6 um stub drops and 0.4 um tree wires, gave 38.7 fF between the buses. With 1.5 um drops and 0.2 um wires on the two lower levels it fell to 24.4 fF. The vbn load is its rails and tracks running next to vss, which only filters a bias line.

The gate lines decide when a unit moves in a code sweep, and a line that swings beside the line of another unit moves that unit too (failure note on larger steps with the drawn array). Their load must therefore be the same for every unit, and their coupling to other units small. With lines of every length down to the bottom edge (commit 0b8eb90) the sa lines ranged from 7.4 to 24 fF, and up to 10.4 fF of a line coupled to the line of another unit. The shields add about 13 fF to vss on each bus and raise every line from about 8 fF to 18 fF.

## Changing device sizes

The sizes sit at the top of the script and match circuits/gen_dac.tcl (unit source 2u x 2.5u, steering devices 0.5u x 0.13u, keep-alive sources of 5 fingers of the unit source). The slot pitch, the stubs and the rails follow from the generated cells, so a size is a one-line edit. The variants below were drawn on copies of the project, each checked with `signoff run signoff/distip_dac.toml --only drc,lvs` against the schematic with the same sizes, and all passed both checks.

| Source w x l (um) | Steering w x l (um) | Keep-alive fingers | Slot pitch (um) |
|---|---|---|---|
| 2.0 x 2.5 | 1.0 x 0.5 | 5 | 14.21 x 7.56 |
| 2.0 x 4.0 | 0.8 x 0.3 | 5 | 15.51 x 7.46 |
| 3.0 x 2.0 | 0.5 x 0.13 | 5 | 13.34 x 8.31 |
| 2.0 x 2.5 | 2.0 x 0.13 | 5 | 13.84 x 8.06 |
| 1.0 x 5.0 | 0.4 x 0.13 | 5 | 16.34 x 7.24 |
| 2.0 x 2.5 | 0.45 x 0.2 | 5 | 13.91 x 7.29 |
| 4.0 x 1.0 | 1.5 x 1.0 | 5 | 14.16 x 9.81 |
| 2.0 x 2.5 | 0.5 x 0.13 | 4 | 13.84 x 7.31 |

The pitches in the table were drawn with a channel of 18 tracks, and the present channel of 20 adds 0.9 um to each slot width. Steering devices narrower than 0.4 um were not tried. The script stops with an error for more than five keep-alive fingers, because a keep-alive row holds two sources of at most five slots each.
