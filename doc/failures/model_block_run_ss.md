# Model block run at the slow corner

The model reads phi0 and the residuals of seven codes from one transient of
the core without the decoder, which holds code 0 from the operating point for
28 cycles and then steps up through the other codes (real-number model note,
Block run of the core). The hold of code 0 was chosen at tt, where code 0 is
within about 0.05 degree of its settled phase after 27 cycles. At ss it is not.

## What the runs show

`signoff sim signoff/distip.toml model --corner ss,ff --samples 0 -j 2` at
commit 58cdc64 (schematic blocks, extracted array), phase of code 0 in the
cycles of its hold, read from the run's own waves (degrees):

| Cycle | 15 | 20 | 23 | 25 | 27 |
|---|---|---|---|---|---|
| ss | 204.40 | 181.02 | 179.10 | 180.23 | 181.95 |
| ff | 3.06 | 4.46 | 4.78 | 4.90 | 4.98 |

At ss code 0 is still rising by 0.86 degree a cycle when it is read, and at ff
by 0.04. After the bias changes merged at commit d5e14c2 the ss run reads
code 0 at 179.20 degrees in cycle 27, still rising by 0.79 degree a cycle.
The model's code 63 lies 92.83 degrees after its code 0 at ss (commit
58cdc64), against 89.5 for held codes with the decoder (note on the sweep
phase against held codes), so phi0 reads several degrees low. Every other code is read later,
when the core has settled further, so the whole law leans: the step of codes
0 to 12 comes out 1.87 degrees at ss, and the best code for HD3 moves from
about 40 to 37.

Held codes of the same core at ss (`signoff sim signoff/distip.toml law_1g2
--corner ss`, work tree of branch model before the merge, with the circuits of
commit 3b075b9, each code held 40 ns from its operating point) put code 0 at 186.03 degrees and code 40 at
247.56. The model's run read 181.95 and 246.99, so its code 0 is 4.1 degrees
low and its code 40 0.6 low. Code 40 lies 61.5 degrees after code 0 in the
held law and 65.0 in the model.

## Cause

The self-biased comparator starts far from its running state. With the LO
static at the operating point, its first-stage outputs average 0.85 and
1.03 V over the first cycle against about 0.57 V in running (tt, scratch run
of the core with code 0 held, nodes saved), and its coupled inputs take some
20 cycles to recharge through 40 and 100 kohm. At ss the stages are slower and
the recovery takes longer. Starting the four LO phases at vdd/2, or with lo_in
and lo_qn high, did not shorten it at tt (real-number model note).

## What would fix it

- Hold code 0 until it settles at ss. The sweeps hold code 0 for 60 ns for the
  same reason. At 48 cycles or more the tt run would take about a third more
  CPU time than now, against a budget that it already exceeds.
- Read code 64 (every unit on bus A) at the end of the run, where the core has
  settled, and take phi0 as its phase less 90 degrees. Code 64 is read after a
  step, so it carries the lag of code 63 (0.36 degree at tt), which would then
  move every code.

Neither was built. The tt figures, the agreement with the sweep and the
sample runs at tt are not affected. The ss figures of the model, and its HD3
prediction at ss, should not be used until one of the fixes is in.
