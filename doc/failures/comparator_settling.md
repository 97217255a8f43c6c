# Comparator bias too slow for the benches

With the first comparator (first-stage feedback resistor of 800 kohm, NMOS
gate bias through 120 kohm) the rotation run at 1.2 GHz, tt, gave no output
pulse for the first 17 ns, the phase of code 0 still drifted by 2 degrees a
cycle at 20 ns, and after each quadrant change the phase moved by 5 to 10
degrees over the eight cycles of a point.

Cause: the self-bias of each first-stage inverter follows the average of its
output through the feedback resistor and the 50 fF coupling capacitors, a
time constant of about 40 ns. A change of duty at the input (a quadrant
change, a code step, the start-up) shifts the bias for that long.

Fix: the bias resistors were cut so that the time constants are a few ns,
with the high-pass corner still far below 1 GHz. With 100 kohm and 30 kohm
the same run settled within 12 ns of power-up and within three cycles of a
quadrant change.
