# DAC unit array layout

The DAC cell `distip_dac` is drawn by layout/distip_dac.tcl, which Magic runs in batch with the kit's rc file (`make layout`). Every transistor comes from the kit's Magic generator for sg13_lv_nmos, and the wiring is painted by a few loops. The script writes build/layout/distip_dac.gds and its .mag files, and prints the unit order and the pitch.

![Drawn layout of distip_dac: active, poly and metal1 to metal5](distip_dac_layout.png)

The picture is drawn from the GDS of `make layout-picture` (layout/picture.py, KLayout), so it shows the drawn layout and no simulation.

## Floorplan

The cell is a grid of 10 by 12 slots of 13.84 x 7.31 um, 138.4 x 87.7 um in all (12,146 um²).

- Rows 1 to 8 and columns 1 to 8 hold the 64 units.
- Rows 0 and 9 and columns 0 and 9 are a ring of dummy units. Every terminal of a dummy is tied to vss on metal1, so LVS drops them, and the extracted netlist keeps them as devices with all four terminals on vss.
- Row 10 holds the keep-alive sources into busa (left five slots) and busb (right five), row 11 those into tailna and tailnb. Each keep-alive source is five fingers of the unit source, one finger a slot.

Each slot has a channel of 18 metal3 tracks on its left and the unit on its right. The unit source sits at the bottom, and its drain goes straight up on metal2 to the sources of the two steering devices above it. The bus A device is on the left, the bus B device on the right and mirrored, so their sources face each other. Each steering drain leaves on metal1 through an L-shaped stub of the same length (0.5 um out, then 1.5 um down for bus A or up for bus B) to a via stack up to metal5.

- Gate lines: track 0 of a channel carries vss and track 1 vbn. A unit in row r (0 to 7) uses tracks 2r + 2 (sa) and 2r + 3 (sb) of its column and runs down on metal3 to the bottom edge.
- vss mesh: a p+ tap rail with metal1 under every slot row, joined by a metal3 track in every channel.
- vbn mesh: a metal1 rail through the gate contacts of every row of sources, joined by a metal3 track in channels 1 to 9. The rails stop short of the dummies.
- Buses: bus A and bus B are each a three-level H-tree from the array centre to the 64 stubs, horizontal on metal4 and vertical on metal5, so every unit sees the same wire length on either bus. Tree B is tree A moved by the offset between the two stubs (2.82 um across, 3.0 um up). A 0.6 um metal5 strap takes each root to the top edge and picks up its keep-alive fingers on a metal4 line in row 10.

## Ports

| Port | Layer | Where |
|---|---|---|
| sa0..sa63, sb0..sb63 | metal3 | bottom edge, in the channel of the unit's column |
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

The centroid error is zero at every even code. At odd codes it is at most 7.83 um, the distance of one unit next to the centre, reached at codes 1, 3 and 7, and it stays under 3.1 um from code 9 on. The running excess of squared distance is at most 32 unit pitches squared.

## Checks

All figures below come from the whole `signoff run signoff/distip_dac.toml` on the work tree over commit 155253a, which ended in SIGNOFF PASS, and from `signoff extract signoff/distip_dac.toml distip_dac` on the same GDS. The schematic for LVS was a copy of circuits/distip_dac.spice without its three estimated wire loads (cparasitic on busa, busb and vbn), because the drawn block carries its own.

| Check | Result |
|---|---|
| DRC, kit's KLayout deck | no violation (density and antenna rules not run) |
| LVS, netgen | 196 devices and 134 ports match |
| Extraction, capacitance only | 1611 fF of wiring |
| unit_spread, 12 mismatch samples at tt, band 1, extracted | 1.74 to 2.16 % (the specification's limit is 3 %), mean unit current 3.56 to 3.73 uA |
| Planted fault tests/faults/bus_b_leaf_down.patch | caught by LVS (busa and busb shorted) |

## Extracted wire capacitance

From build/extracted/distip_dac.spice (extracted, wiring only, device capacitance is in the models):

| Net | Total | To vss | To the other bus | To vbn | Schematic estimate |
|---|---|---|---|---|---|
| busa | 105.7 fF | 47.7 fF | 24.4 fF | 9.5 fF | 20 fF |
| busb | 103.3 fF | 47.2 fF | 24.4 fF | 8.2 fF | 20 fF |
| vbn | 412.5 fF | 344.2 fF | | | 30 fF |
| tailna | 8.2 fF | 6.7 fF | | 1.5 fF | |
| tailnb | 7.7 fF | 6.1 fF | | 1.5 fF | |

Each H-tree is about 800 um of metal4 and metal5 and its strap about 50 um, so the buses carry about five times the schematic estimate. An earlier cut of the script, with 0.6 um stub drops and 0.4 um tree wires, gave 38.7 fF between the buses. With 1.5 um drops and 0.2 um wires on the two lower levels it fell to 24.4 fF. The vbn load is its rails and tracks running next to vss, which only filters a bias line.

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

Steering devices narrower than 0.4 um were not tried. The script stops with an error for more than five keep-alive fingers, because a keep-alive row holds two sources of at most five slots each.
