# Decoder outputs stuck low in a deck that defines vdd

In the first CMFB bench every decoder output sat at 0 V, sa and sb alike, and
the summing nodes went to vdd because no unit was steered anywhere.

Cause: ngspice 45 replaces a node that stands past the 100th place of an
instance line by the value of a deck parameter of the same name. The decoder
instance had 136 nodes with vdd and vss last, and every bench (and signoff)
defines the parameter vdd, so the decoder lost its supply. The decoder's own
test deck did not show it, because it names its supply parameter differently.

Fix: the decoder takes vdd and vss as its first two ports and the DAC takes
vbn and vss first. Any subcircuit with more than 100 ports must keep its
supply and bias ports at the front. A DC run of the decoder alone with
.param vdd defined gives sa0 = 1.2 V and sa32 = 0 V at code 32.
