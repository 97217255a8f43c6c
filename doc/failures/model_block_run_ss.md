# Model block run at the slow corner

The model reads phi0 and the residuals of seven codes from one transient of
the core without the decoder, which holds code 0 from the operating point and
then steps up through the other codes (real-number model note, Block run of
the core). The hold of code 0 was first chosen at tt, 28 cycles, where code 0
is within about 0.05 degree of its settled phase after 27 cycles. At ss it was
not.

## What the runs showed

`signoff sim signoff/distip.toml model --corner ss,ff --samples 0 -j 2` at
commit 58cdc64 (schematic blocks, extracted array), phase of code 0 in the
cycles of its hold, read from the run's own waves (degrees):

| Cycle | 15 | 20 | 23 | 25 | 27 |
|---|---|---|---|---|---|
| ss | 204.40 | 181.02 | 179.10 | 180.23 | 181.95 |
| ff | 3.06 | 4.46 | 4.78 | 4.90 | 4.98 |

At ss code 0 was still rising by 0.86 degree a cycle when it was read, and at
ff by 0.04. Every other code is read later, when the core has settled
further, so the whole law leaned: the step of codes 0 to 12 came out 1.87
degrees at ss, and the best code for HD3 moved from about 40 to 37.

On the circuits of commit e5ff25d the same run (`signoff sim
signoff/distip.toml model --corner ss --samples 0`, work tree of branch
model2) read code 0 at 179.20, code 40 at 243.01 and code 63 at 271.25
degrees. A scratch run of the same core holding code 0 for 72 cycles from the
same operating point puts the settled phase at 182.42 degrees (182.41 to
182.42 over cycles 55 to 71), so the model's code 0 was 3.2 degrees low.

## Cause

The core starts far from its running state, and at ss two loops recover one
after the other. With every LO phase low at the operating point, the switching
pairs steer their currents to one side, and the summing nodes start at 1.04
and 0.79 V (first-cycle averages at ss) against 0.754 V in running. The CMFB
output starts at 0.86 V against 0.61 V and takes about 12 cycles to pull the
common mode back, undershooting to 0.69 V. The self-biased comparator then
recovers through its 40 and 100 kohm bias resistors. Its PMOS gate falls from
0.52 to 0.38 V only by cycle 32, and its first-stage outputs, 0.25 V at cycle
16, reach their running 0.38 V at the same time (per-cycle averages of the
72-cycle scratch run, nodes saved). At tt the bias line vbn drifts as well and
is still 0.3 mV high after 48 cycles.

## Attempts

Every attempt is a scratch run of the core of the model bench with code 0
held, on the circuits of commit e5ff25d (work tree of branch model2,
schematic blocks, extracted array), with the phase of code 0 read in each
cycle (degrees).

| Start | Corner | Cycle 15 | Cycle 21 | Cycle 25 | Cycle 39 | Settled |
|---|---|---|---|---|---|---|
| LO phases low (as built) | ss | 197.03 | 176.90 | 177.64 | 182.67 | 182.42 |
| LO phases at vdd/2 | ss | 195.91 | 176.84 | 177.81 | 182.67 | |
| LO phases high | ss | 182.82 | 182.50 | 182.43 | 182.42 | 182.42 |
| LO phases low (as built) | tt | 67.13 | 69.19 | 69.96 | 70.05 | |
| LO phases at vdd/2 | tt | 67.16 | 69.22 | 69.99 | 70.05 | |
| LO phases high | tt | 70.24 | 70.11 | 70.09 | 70.09 | 70.09 |
| LO phases high | ff | 6.83 | 6.77 | 6.76 | 6.74 | 6.74 |

- A longer first hold. The run from every LO phase low is within 0.1 degree
  of settled at ss only from cycle 46, which would add 18 cycles and some 30
  CPU seconds to every run at every corner. Not built.
- Every LO phase at vdd/2 at the operating point, through a source in series
  with each LO source that falls to zero in the first 40 ps. It did not help.
  At ss, 0.54 V on a pair's gates barely turns it on, so the CMFB output
  still starts at 0.86 V.
- Code 64 read at the end as the reference. Not built. Code 64 is read after
  a step and carries its lag (0.36 degree at code 63 at tt), and it puts the
  whole ramp on integrator A, so it equals code 0 plus 90 degrees only as
  closely as the two integrators match.
- Every LO phase high at the operating point, through the same series
  sources. Both devices of every switching pair then conduct with full gate
  drive and split the current evenly, so the summing nodes start level at
  their running common mode and the CMFB output starts at 0.61 V. This is the
  fix. The same sources are used at every corner.

At tt the run from the low start ends 0.05 degree below the run from the high
start after 47 cycles, with vbn 0.3 mV higher. The high start puts vbn at its
settled value from the first cycles.

## Fix

The model bench now starts with every LO phase high, and code 0 is held for 22
cycles and read in cycle 21. From the table above, code 0 is then read 0.02
degree above settled at tt, 0.08 at ss and 0.03 at ff. The first hold is 6
cycles shorter than before.

From this start gmin stepping fails, and the operating point took 16.1 CPU
seconds at tt before source stepping found it. The core deck therefore runs
without gmin stepping, and the same operating point is found in about 3
seconds (real-number model note, CPU time).

Held codes of the same core at ss, each held for 32 cycles from the high start
(scratch runs, work tree of branch model2), put code 40 at 243.45 degrees and
code 63 at 271.79, so 61.03 and 89.37 degrees after code 0. Against these, the
model's block run at ss reads:

| Run | Code 0 | Code 40 after code 0 | Code 63 after code 0 |
|---|---|---|---|
| Held codes | 182.42 | 61.03 | 89.37 |
| Model before the fix (commit e5ff25d) | 179.20 | 63.81 | 92.05 |
| Model with the fix (commit 49c45f6) | 182.50 | 60.34 | 88.77 |

The model rows come from `signoff sim signoff/distip.toml model --corner
ss --samples 0`, the first at commit e5ff25d and the second at commit
49c45f6 (model, with its parameters from the schematic blocks and the
extracted array). Code 0 is now within 0.08 degree of its held phase, and the
law no longer leans. Codes 40 and 63 read 0.69 and 0.60 degree below their
held phases, because each is read four to six cycles after a step and the
reading lags at ss by more than at tt. The sweeps lag in the same way (0.71
degree at code 63 at ss, note on the sweep phase against held codes). With
the fix the model at ss gives a largest step of 1.533 degrees (code 2)
against 1.820 (code 6) before, and an HD3 reduction of 39.87 dB at code 40
against 34.76 dB at code 37.

## Fix taken out

The high start fails with mismatch at ss. In the CI run of commit 40a36dd all
six ss samples of the model lost their operating point (NaN at every node,
then "timestep too small" with trouble at iref), and the own duty row, whose
bench included the same core, lost all six of its samples the same way. Two
scratch runs of the model at ss with two samples each failed alike, one with
gmin stepping allowed again and one with a nodeset of 0.6 V on iref as well.
From the low start with gmin stepping allowed, both samples converged (22.92
and 34.83 dB, largest steps 2.05 and 2.09 degrees, nominal 1.93 degrees at
code 6 and 39.82 dB at code 35, with the 22-cycle hold).

The model therefore starts from the low start again, without the option, with
code 0 held 28 cycles as before, and its ss law leans as described at the top
of this note. The item stays in the pending list. A start that converges with
mismatch (for example a short high phase in the transient after a low
operating point) has not been tried.

## Fix restored

The failure with mismatch was the KLU solver's, not the start's. From the
high start KLU reported a singular matrix and no operating point for every ss
sample tried, and Sparse found each one directly (note on the operating point
of the benches). With Sparse in the model's core the high start is back, and code 0
is held for 24 cycles, read in cycle 23, within 0.03 degree of settled at tt,
ss and ff. `signoff sim signoff/distip.toml model --corner tt,ss,ff --samples
0` (work tree of commit e53945b with these changes, schematic blocks and the
extracted array) gave largest steps of 1.6378 degrees at tt (code 35), 1.5304
at ss (code 36) and 1.5791 at ff (code 35), against 1.6374, 1.93 (leaning)
and 1.5846 from the low start, and HD3 reductions of 38.0, 44.6 and 33.3 dB.
Six ss samples found their operating points and ran.
