# Largest step at 2.0 GHz

sweep_2g0 steps the code every two cycles at 2.0 GHz, band 3, tt, with the
DAC array extracted, and the specification allows 2.1 degrees. The largest
steps fall between codes 20 and 29, where the static law bows most, and the
comparator's lag is a larger share of the quarter period at 2.0 GHz than at
1.2 GHz (note on the static phase law).

## Attempts

| Attempt | Change | Run | Largest step (deg) |
|---|---|---|---|
| 1 | Four-stage decoder with equal paths, one pin timing | CI run of commit 02b00c2 | 2.81 |
| 2 | Gate lines of the array to the nearer edge between vss shields, wider common-mode window, four-stage buffer, comparator bias resistors of 40 and 100 kohm | `signoff sim` of commit 4d0918e | 2.33 (code 20) |
| 3 | Attempt 2 with the comparator first stage at eight times ibc | CI run of commit 161dc7c | 2.29 (code 29) |

Attempt 3 is kept. A single run of it before the junction areas of the new
first-stage fingers were corrected gave 2.19 degrees, so the figure moves by
0.1 degree with a few fF on out1_sp and out1_sn. The steps of attempt 3 above
2.0 degrees sit at codes 20 to 29, in the bow of the static law, so the
remaining error is static rather than a residue of the code changes. The next cut is the bus capacitance of the
array (about 115 fF a bus) and the comparator lag, as listed in the notes on
the drawn array and the static law.
