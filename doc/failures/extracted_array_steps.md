# Larger steps with the drawn DAC array

With the DAC unit array drawn and extracted (capacitance only), the whole
`signoff run` of commit a3910e8 gave a largest step of 2.05 degrees at tt and
2.14 at ss for sweep_1g2, 2.15 for sweep_1g0 and 2.81 for sweep_2g0. The same
benches with the schematic array, single runs of the same decoder and
timing, gave 1.75, 1.76, 1.81 and 2.01.

What the runs show:

- The extraction puts 105.7 fF on bus A and 103.3 fF on bus B, of which
  24.4 fF couples the two buses, against the 20 fF that the schematic
  estimated (layout note). The note on the static phase law links the bow to
  the bus capacitance, which takes charge from the summing nodes during the
  tail dip at each LO edge, so a larger bow was expected.
- The steps also alternate in pairs that the schematic did not show: at tt
  1.17, 1.78, 1.08, 1.78, 2.05, 1.93, 1.14 degrees into codes 7 to 13, and
  steps of 0.2 to 0.7 degrees at codes 31, 35, 47 and 51 at ss. The array
  places units in point-symmetric pairs, so something that differs between
  the places of a pair (the length of the steering gate lines, which run down
  to the bottom edge, or the wiring of the unit nodes) is the likely cause.

Cause not yet found. The next run is a held-code law of the extracted array
at codes 6 to 14 against the schematic array, which separates a static cause
(unit node capacitance moving with the code) from a dynamic one (the decoder
driving longer gate lines, so those units move later). No design change was
made, and the three rows stand in signoff/pending with their figures.
