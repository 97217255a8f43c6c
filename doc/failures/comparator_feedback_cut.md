# Comparator first stage left without its PMOS bias

The first whole run on the schematic (23:10, commit 06354de) gave phases that
drifted over tens of ns, no output at all in the 2.0 GHz sweep, and one pulse
in the start-up run.

Cause: an edit meant to shorten the first-stage feedback resistor of the
comparator deleted three of its four series pieces but failed to re-route
the first, so the PMOS gate of each first-stage inverter floated. The edit
was a scripted substitution whose replacement pattern did not match the file
as it then stood, while the deletions did.

Fix: the resistor was restored as one 50 kohm piece from the stage output to
the PMOS gate, with 20 kohm on the NMOS gate bias, and the comparator was
checked alone at tt, ss and ff (comparator block testbench).

