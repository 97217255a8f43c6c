# Operating point of the benches

Every bench starts its transient from a DC operating point, and the LO
sources give that point its LO levels. With every LO phase low at time zero,
the restoring inverters hold both gates of every switching pair low, so the
pairs carry no current at the operating point. The summing nodes then start
far from their running common mode (1.04 and 0.79 V at ss against 0.755 V),
the CMFB output sits near its limit and the self-biased comparator is biased
for the wrong input levels. The core recovers through the CMFB loop, the
comparator's 40 and 100 kohm bias resistors and, at ff, the bias line vbn.
The sweeps therefore held their first code for 40 to 60 ns, and the model's
block run read code 0 several degrees low at ss (note on the model's block run
at the slow corner).

## Runs

Scratch runs of the core without the decoder (the model's core, schematic
blocks with the DAC array extracted, code 0 held for 60 ns, work tree of
commit e53945b), phase of out read in each cycle at vdd/2 against its settled
value (degrees):

| Start | Corner | Cycle 12 | Cycle 16 | Cycle 22 | Cycle 28 | Cycle 36 | Cycle 44 |
|---|---|---|---|---|---|---|---|
| LO phases low | tt | -1.31 | -3.18 | -0.57 | +0.04 | -0.03 | -0.04 |
| LO phases low | ss | no pulses | +9.19 | -7.40 | -3.63 | 0.00 | +0.14 |
| LO phases low | ff | -3.94 | -2.05 | -0.85 | -0.48 | -0.25 | -0.13 |
| LO phases high | tt | +0.79 | +0.10 | -0.03 | -0.01 | 0.00 | 0.00 |
| LO phases high | ss | +2.70 | +0.88 | +0.03 | -0.08 | -0.02 | 0.00 |
| LO phases high | ff | +0.15 | +0.06 | +0.02 | +0.01 | +0.01 | 0.00 |

Both starts end at the same phase (326.79 and 326.80 degrees at tt, 62.61 at
ss, 272.38 and 272.40 at ff). With every phase high, both devices of every
pair conduct with full gate drive and split the current evenly, so the core
starts near its running state. A transient that starts low and drives every
phase high for the first 4 or 8 cycles does not help, because the slow nodes
have no time to move in those cycles.

The whole interpolator with the decoder (hold_1g2 at code 0 with the inner
nodes saved, `signoff sim ... --at code=0` at tt, ss and ff, same work tree,
KLU) settles the same way from the high start, within about 0.1 degree from
cycle 21 and within 0.03 from cycle 36 at every corner.

## Solver

From the high start KLU found no operating point with mismatch at ss. Every
kind of stepping failed and ngspice reported a singular matrix at the internal
node of a CMFB sense resistor. That failed for three samples of three on the
core and two of three on the whole interpolator (scratch op runs at ss, seeds
1 to 3), and `rshunt=1e9` did not help. Sparse found the same points directly,
without stepping, and found the operating point of every sample that the rows
use on the core (tt seeds 1 to 12, ss and ff seeds 1 to 6). Without mismatch
KLU finds the high start at every corner, with stepping.

Sparse costs more an iteration. A 15 ns transient of the whole interpolator
at ss took the same 2037 time points and 6885 transient iterations with either
solver, in 97.1 CPU seconds with KLU, whose operating point took 2946
iterations, and 89.8 with Sparse, whose operating point took 440. That is
about 9.9 ms an iteration with KLU and 12.3 with Sparse. The whole CI runs
do not separate the two solvers from their spread. With Sparse in every bench
(commit 633d49a) start-up took 1979 CPU seconds and rotation 1259, with KLU
again (commit 64e80b3) 1761 and 1263, and in an earlier KLU run (commit
c09ad3e, before the shorter rotation hold) 1291 and 1090. On the side-by-side
figures the model's core, whose sample rows need the operating point with
mismatch, carries `.option sparse`, and every other bench of the interpolator
stays on KLU. A run of a whole-interpolator
bench with mismatch samples needs the same option in its deck.

duty_2g0 is the one nominal exception. At ss and band 3 KLU found its
operating point from the high start only by ngspice's transient start, after
gmin and source stepping failed (`signoff sim ... duty_2g0 --corner ss`,
work tree of commit 64e80b3 before the option was added), while Sparse found it by gmin stepping. Its
deck therefore carries `.option sparse` too.

The array's own configuration goes the other way. Its DC sweep of the unit
currents runs on the array extracted with wire resistance (about 9000
resistors), where the solver rather than the devices sets the time. KLU ran
sample 1 at tt in 18.1 CPU seconds against 39.3 with Sparse, with the same
spread (1.9648 against 1.9646 %), and the whole configuration (`signoff run
-j 2 signoff/distip_dac.toml`) took 3.3 CPU minutes against 10.0, with the
same spread over the 12 samples (1.63 to 2.07 %). That configuration now uses
KLU.

## Fix

- Every LO source of the benches and of the model's core has a second source
  in series that holds it high at the operating point and falls to zero in
  the first 40 ps. The start-up bench, whose supply ramps from zero, keeps the
  low start.
- The sweeps hold their first code for 30 ns and the rotation bench for 20 ns.
  Against the previous holds (60 ns at 1.2 GHz, 40 ns at 1.0 and 2.0 GHz, low
  start) the 64 phases of each sweep moved by at most 0.07 degree and the steps
  by at most 0.06 (sweep_1g0 and sweep_2g0 at tt, sweep_1g2 at tt, ss and ff,
  `signoff sim` in the work tree of commit 8f602e8 with KLU, schematic blocks
  with the DAC array extracted, against the CI run of commit 4bf335a). The CI
  run of commit 64e80b3 gave the same largest steps. The largest steps read 1.8598 against
  1.8629 degrees at 1.0 GHz, 2.0478 against 2.0623 at 2.0 GHz, and 1.7683,
  1.8004 and 1.8514 against 1.7683, 1.7997 and 1.8536 at 1.2 GHz.
- The rotation error read 3.32, 4.33 and 3.79 degrees at tt, ss and ff
  against 3.37, 4.15 and 3.96 from the 30 ns low start (CI runs of commits
  64e80b3 and c09ad3e, extracted array). Its first point is read in
  cycle 32, where the low start was still 0.1 to 0.2 degree from settled at ss
  and ff.
- The model holds code 0 for 24 cycles instead of 28 and no longer leans at
  ss.
- The common-mode step bench runs on the core without the decoder. Its reading
  before the step is now settled, so the lasting shift reads -28.8 mV at ss
  against -15.8 mV from the low start, which was still moving at 15 ns (tt
  -31.8 against -35.3, ff -34.0 against -39.2, CI runs of commits 64e80b3 and
  c09ad3e, extracted array).
