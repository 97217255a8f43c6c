# Phase law bowed by the tail dip at the LO crossover

The first core (bias, DAC, both integrators and the summer, with the steering
levels driven by ideal sources) put code 32 at 48.8 degrees past code 0 and
code 64 at 90, at 1.2 GHz, tt. The law was bowed by 3.7 degrees at mid-code,
which makes the steps run from about 1.6 degrees at code 0 to 1.2 at code 63.

We first took it for the leak of the summing nodes, whose resistance is only
11 kohm a node (R.C_s about 2.8 ns). Ten times the sense resistance and twice
the load length moved the mid-code point by less than 0.6 degrees, so the leak
is not the main cause.

Cause: while the gate drives of a pair cross, the tail (the DAC bus) dips,
and the charge of that dip is taken from the summing node on the new side
after the edge. The dip is Vgs(I) - Vgs(I/2) plus the distance of the gate
crossover below vdd, so its charge grows with the bus current, and the sum
over both integrators is largest at mid-code. Unskewed restoring inverters
made the bow 5.2 degrees, 5 fF of bus wiring in place of 40 fF made it 2.7.

Fix: the second restoring inverter is skewed 8 to 1 so that the gate drives
cross near vdd, and the bus wiring is estimated at 20 fF for a compact array.
The bow is then 2.2 degrees, and the largest step from a quadratic fit of
codes 0, 32 and 64 is 1.54 degrees. These figures come from transient runs of
the schematic core at tt, one code each, measured by the pulse centre of the
differential summing voltage.

The law of the complete core at held codes, with the comparator and the
buffer, is taken apart in the note Static phase law at held codes.
