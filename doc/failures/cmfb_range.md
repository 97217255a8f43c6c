# CMFB with too little range

With loads of 21 units under CMFB control and a 4u x 0.5u amplifier pair,
the summing common mode moved 140 mV for a 25 % change of the sink current
(DC run of the summer at tt), and sat 64 mV above vcmref at nominal current.

Cause: most of the load current came from the fixed loads, whose ratio was
off (see the note on narrow-width mirrors), and the amplifier pair had little
transconductance at 15 uA, so the loop gain was about 5 with the CMFB loads
nearly cut off.

Fix: the fixed loads carry 32 of the 44 units a node and the CMFB loads 12,
from a diode at 4 units that the amplifier can move between 0 and 8. The pair
is 8u x 0.3u. The cmfb bench at tt gives a loop gain of 15 dB, a crossover at
67 MHz and a common-mode error of 26 mV (schematic).
