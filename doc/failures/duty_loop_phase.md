# Phase law with the duty loop

With the duty loop in the core, two rows of the phase law that were met
without it are missed at tt (`signoff sim`, schematic blocks, DAC array
extracted):

| Row | Limit | Without the loop | Commit a88e1fc | Commit 90477a6 |
|---|---|---|---|---|
| step_2g0, largest step at 2.0 GHz | 2.1 deg | 2.06 (code 20) | 2.183 (code 20) | 2.145 (code 20) |
| step_1g2, largest step at 1.2 GHz | 1.9 deg | 1.77 | 1.849 (code 7) | 1.850 (code 7) |
| model_agreement | 0.7 deg | 0.69 | 2.42 | 2.50 |

On commit a88e1fc the loop rested active at tt and ff, because the rest
current of its charge pump held active above the idle threshold, so the
operating point of those runs had the loop closed through the resting
comparator. Commit 90477a6 fixed that.

## Cause

A current into one first-stage gate is a differential offset after the AC
coupling. It moves the rising and the falling crossing of the comparator in
opposite directions, but not by equal amounts wherever the two slopes of the
summing wave differ, which they do at every code but 0 and 64. The correction
therefore moves the pulse centre by a fraction of the duty it corrects, and
that fraction changes with the code. In a sweep the loop follows the duty of
each code with a time constant of 10 to 20 ns, so the phase of a code depends
on the codes before it. The model takes its phases from a run of the core
with other holds (28 cycles of code 0, then 4 to 8 cycles a code), where the
loop is at another state, which is why the model and the sweep disagree by
2.4 degrees.

## What was not tried

No attempt has been run yet. Fixes that follow from the cause, none of them
run:

- freeze the correction during a code sweep, which needs a control the block
  does not have;
- inject the correction where both crossings see the same slope, which the
  design review ruled out for out1 (D4);
- make the loop slow enough that the correction is constant over a sweep,
  which conflicts with settling inside the 32 ns holds of the duty benches
  (D3).
