# Slow start-up and a drifting phase

In the first whole run on the schematic the start-up bench at tt gave one
output pulse in 120 ns. Part of that came from a broken comparator (see the
note on the comparator first stage), but a run of the start-up deck with the
inner nodes saved also showed vbn at 0.17 V after 20 ns and 0.28 V after 38 ns, against 0.385 V
settled, with the summing nodes near 0.3 V because every sink and load is
mirrored from vbn.

Cause: vbn drives the gates of the 64 unit sources (5 um2 each), the
keep-alive sources, the CMFB tail and the load reference, about 7 pF in all.
The reference diode carried the current of four units (15 uA at band 1), so
vbn slewed for well over 100 ns and then settled with a time constant of
about 50 ns.

Fix: the reference diode is sixteen units and the band legs carry four times
the current (48, 12, 16 and 20 uA), which costs 45 uA at band 1. The MIM
decoupling on vbn was removed, because the unit gates already hold it.
With this and the repaired comparator the start-up bench at tt settles in
47 ns (limit 100 ns) and the rotation at tt meets its row with 3.3 degrees
(schematic, signoff sim at tt, 30 ns hold before the first point).
