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

First fix, withdrawn: the sweeps and the step benches started each window a
quarter period after the first zero crossing of sp - sn past the middle of
the cycle after the code change. sweep_1g2 at ff then gave 2.16 degrees, but
the CI run of commit d07a0a5 stopped at tt, code 11: there the output edges
follow the summing crossings by about half a period, so the pulse centre sat
within a picosecond of the window start. A rule tied to the summing crossings
needs the output delay, which varies from corner to corner as much as the rule
tied to the lo_ip edge does.

Fix: each window opens an eighth of a period before the lo_ip edge of its
cycle. Over the runs of commit a3910e8 and d07a0a5 the output pulse of a
code was centred from -17 degrees (code 0, ff) to 287 degrees (code 63,
2.0 GHz, tt) after that edge, so every corner and band keeps at least 28
degrees from either end of the window, and at tt and ss the pulse read is
the one read before. A design change that moves the output delay by more than
that must move this offset too. The measurement itself already read any phase
from 0 to 360 degrees; tcltest cases with pulses centred just before and
after a window start, and sweeps through 0 degrees in both directions, now
cover that.

## Alignment on the settled phase

The four-stage buffer of the duty note added 37 to 96 degrees of delay at
2.0 GHz, and the output pulse of code 43 at tt came to 325 degrees, past the
window end. Over corners the pulse centres at 2.0 GHz then span about 390
degrees (144 degrees at ff, code 0, to 534 degrees at ss, code 63), so no
window fixed to the lo_ip edge holds every corner. Each sweep and step bench
now also writes an align window on the last cycle of its first, settled
code. The measurement reads the phase of that pulse and moves every window by
that phase less 90 degrees, so each window opens 135 degrees before the
settled phase and a quadrant of codes sits 45 to 135 degrees inside it at any
delay. Where the delay exceeds a period the pulse read is that of the first
cycle after the change instead of the second, which is the stricter reading.
tcltest cases measure-3.1 to 3.4 cover delays past the window end, a window
moved earlier, a falling sweep and a missing reference pulse.

