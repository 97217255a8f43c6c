# CMFB bench void when the loop has no crossover

The planted fault that swaps the inputs of the CMFB amplifier must fail the
common-mode operating point row of the cmfb bench. The first try voided the
whole run instead (`signoff sim` of cmfb at tt on a patched copy, commit
a3910e8): the loop gain was -17 dB at 1 MHz, so the measure of the crossover
found nothing and the phase margin line that rests on it failed.

Fix: the bench measures the gain at 1 MHz first and looks for a crossover only
when that gain is above 0 dB, and says so otherwise. With the fault the run
then prints a common-mode error of 154 mV against the 50 mV row and the fault
is caught. The clean run is unchanged (104.7 degrees and 26.0 mV at tt).

The bench now reads the loop gain with Tian's method and scans the whole
sweep for unity crossings, printing no phase margin when it finds none (note
on the CMFB loop gain). With the fault applied to a scratch copy of commit
838f08f it printed a loop gain of -34.4 dB at 1 MHz, no crossing and a
common-mode error of 226 mV at tt, so the fault is still caught.
