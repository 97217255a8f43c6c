# Sweep windows that split the output pulse at ff

The whole `signoff run` of commit a3910e8 gave no value for sweep_1g2 at ff.
The post script stopped at code 4 with no output pulse centred in its window,
which ran for one period from the lo_ip edge that followed the code change.

Cause: at ff the output pulse is centred about 17 degrees before the lo_ip
edge (phase 343 degrees at code 0), so its centre lies just before the window
start. As the code rises the centre moves later. Between code 3 and code 4 the
pulse that had sat just before the window start moved into the window of the
next code, and the pulse before it was already out, so the window of code 4
held no centre. A window tied to the lo_ip edge cannot hold at every corner,
because the delay of the comparator and the buffer moves the output by a
large part of a period between ss and ff.

Fix: the sweeps and the step benches save the summing voltage sp - sn and start
each window a quarter period after its first zero crossing past the middle of
the cycle that follows the code change. The summing crossings do not depend on
the output delay, and the out pulse whose centre falls in that window comes
from two crossings of the new code for any output delay up to half a period.
A crossing that is not found leaves a window line without times, which the
measurement rejects. sweep_1g2 at ff then gave a largest step of 2.16 degrees
(`signoff sim` at ff, commit a3910e8 with the new windows, extracted array).
The measurement itself already read any phase from 0 to 360 degrees; tcltest
cases with pulses centred just before and after a window start, and sweeps
through 0 degrees in both directions, now cover that.
