# CPU time of the benches

Each bench is one ngspice run on one thread. The times below are the run
times of the first whole `signoff run signoff/distip.toml` on the schematic
(every block as transistors), taken from the time stamps of each run's deck
and log, with eight runs sharing eight cores. They include the operating
point and the post script.

| Bench | tt (s) | ss (s) | ff (s) | Budget |
|---|---|---|---|---|
| sweep_1g2 | 994 | 986 | 988 | 900 s a sweep |
| sweep_1g0 | 1027 | | | 900 s a sweep |
| sweep_2g0 | 678 | | | 900 s a sweep |
| rotate | 523 | 581 | 614 | |
| startup | 811 | 794 | 774 | |
| step_hold | 272 | 252 | 260 | |
| duty_2g0 | | 308 | | |
| supply | 233 | | | |
| cmfb | 13 | 14 | 13 | |

The whole run took 144 CPU minutes and 26.5 minutes of wall time on eight
cores, against a budget of 200 CPU minutes. The 1.0 and 1.2 GHz sweeps are
10 to 15 % over their 15-minute budget. About 60 % of the devices are the
decoder, which is static between code changes but is still evaluated at
every time step.

The deck for the first sweep used a print step of 2 ps, which ngspice also
takes as the largest time step, and the tighter reltol of 1e-4. With a 10 ps
print step and the default reltol (Gear integration kept) the sweep takes
about 16 minutes in place of over 25.
