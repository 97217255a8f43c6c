# DAC layout broke when the device sizes changed

The first DAC layout script passed DRC and LVS at the sizes of circuits/gen_dac.tcl, but three of the size variants tried on copies of the project failed (`signoff run signoff/distip_dac.toml --only drc,lvs` on each copy, against a schematic with the same sizes).

- Source 2u x 4u, steering 0.8u x 0.3u: DRC M3.b. The via stack from each bus strap down to the metal2 keep-alive line landed on the vbn track of a channel, because the strap position follows the slot pitch.
- Source 1u x 5u, steering 0.4u x 0.13u: LVS found busa and busb shorted. With the shorter row pitch (6.26 um), the bus A horizontals half a row above the bus A leaves fell onto the bus B leaf pads, which sit 3.0 um above them.
- Source 4u x 1u, steering 1.5u x 1u: DRC M1.b, and Magic's extraction ran for over ten minutes and was stopped. The slot pitch was taken from the source alone, so the long bus B device reached the vbn rail of the next slot and shorted vbn to a dummy on vss.

Fix: the keep-alive fingers join busa and busb on metal4, which has no channel tracks. The row pitch is at least four times the drain stub drop plus 0.84 um and the widest tree wire, so a bus B leaf always clears the bus A horizontals. The slot pitch covers the bus B device and its leaf as well as the source. After the fix all eight variants listed in the layout note passed DRC and LVS.
