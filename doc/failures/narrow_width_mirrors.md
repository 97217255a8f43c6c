# Mirror ratios set by device width, not by finger count

The first summing core drew its fixed PMOS loads and the vbp diode as single
wide devices, and the DAC reference diode as one 8 um device against 2 um
units. The common mode of the summing nodes then sat 60 to 80 mV above
vcmref with the CMFB amplifier at its rail, in a DC run of the summer at tt
with ideal sinks of 157.5 uA.

Cause: the sg13_lv devices show a strong narrow-width effect. A 2u x 2.5u
unit carried 3.64 uA where a quarter of the 8 um diode carried 5 uA, so every
ratio written as a width ratio was off by up to 30 %.

Fix: every current source, diode and load is drawn from one finger width of
its own kind (2 um NMOS and PMOS units, 1 um PMOS bias legs), and ratios are
finger counts (ng). After the change the units carry 3.76 uA at band 1 and
the comparator bias leg 5.02 uA (DC run of distip_bias at tt).
