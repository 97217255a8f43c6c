# CPU time of the benches

Each bench is one ngspice run on one thread. The times below come from the
whole `signoff run signoff/distip.toml` of commit 4408980 on the schematic
(every block as transistors), taken from the time stamps of each run's deck
and log, with up to eight runs sharing eight cores. They include the
operating point and the post script.

| Bench | tt (s) | ss (s) | ff (s) | Budget |
|---|---|---|---|---|
| sweep_1g2 | 1094 | 1086 | 1143 | 900 s a sweep |
| sweep_1g0 | 1205 | | | 900 s a sweep |
| sweep_2g0 | 841 | | | 900 s a sweep |
| rotate | 721 | 695 | 715 | |
| startup | 1052 | 1022 | 1060 | |
| step_hold | 411 | 404 | 422 | |
| duty_2g0 | | 392 | | |
| supply | 323 | | | |
| cmfb | 16 | 22 | 13 | |

The whole run took 192 CPU minutes and 34.7 minutes of wall time on eight
cores, against a budget of 200 CPU minutes. The 1.0 and 1.2 GHz sweeps are
20 to 35 % over their 15-minute budget, and the whole run would take about
100 minutes on two cores. About 60 % of the devices are the decoder, which is
static between code changes but is still evaluated at every time step.

The first decks used a print step of 2 ps, which ngspice also takes as the
largest time step, and a reltol of 1e-4. A sweep then took over 25 minutes.
The benches now use a 10 ps print step and the default reltol, with Gear
integration kept.
