# Row-boundary glitches in the code sweep

A sweep at 1.2 GHz, tt (signoff sim of sweep_1g2 on the schematic, with a
scratch copy of the comparator whose bias resistors were 30 and 100 kohm,
code pins moved T/8 after the lo_ip edge less the decoder delay) read the steps into codes 8, 16, ... 56
low or negative and the steps out of them 2.5 to 4.4 degrees, so the largest
step was 4.4 degrees where the static law of the core gives about 1.6.

Cause: when the code crosses a row boundary the row lines settle about
250 ps after the column lines, and up to 19 units swing to the wrong bus and
back for as long as 230 ps (decoder's own 64-code run at tt). Near T/8 the
two integrators steer opposite ways, so a row of units on the wrong bus for
230 ps leaves an offset of about 57 mV on the summing nodes. It decays with
R.C_s, and two cycles later it still moves the pulse centre by 1 to 3
degrees.

Fix: the sweeps move the code pins so that the units switch about 3T/8 plus
the LO path delay after the lo_ip edge. In that quarter both integrators
steer the same way, so a unit on either bus gives the same charge and a
glitch adds none. The offset from moving one unit there is u.T/(4.C_s),
about 3 mV, which the pulse-centre measurement does not see. The decoder is
left as it is, because the code pins are static in use.

At 2.0 GHz the quarter is 125 ps, shorter than the longest glitch, so the
2.0 GHz sweep can still show it.
