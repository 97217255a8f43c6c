# Output duty cycle at the slow corner

The CI run of commit 02b00c2 gave 52.7 % at code 0 and 55.0 % at code 43
for duty_2g0 (2.0 GHz, band 3, ss, 1.08 V, −40 °C, DAC array extracted),
against 50 ± 3 %. The comparator block testbench, driven by ideal currents,
had given 50.0 to 50.6 % at ss, so the error appeared only in the whole core.

## Run

We ran a scratch copy of the duty_2g0 deck as a plain ngspice run, with the
netlist that `signoff sim` had assembled (schematic blocks, extracted array)
and with sp, sn, ibc and the inner nodes of the comparator and the buffer
saved. It reproduced the bench exactly (52.70 and 54.99 %). The duty of each
stage was read on the last cycle of each hold, from the zero crossings of
the differential nodes and from the vdd/2 crossings of the single-ended
ones.

| Node | Code 0 (%) | Code 43 (%) |
|---|---|---|
| sp − sn | 50.00 | 50.02 |
| out1_sn − out1_sp | 50.00 | 50.00 |
| out2_sp − out2_sn | 50.01 | 50.01 |
| out3_sn − out3_sp | 50.07 | 50.06 |
| cmp − out4_sn | 50.14 | 50.15 |
| cmp at vdd/2 | 50.46 | 51.00 |
| mid at vdd/2, low pulse | 51.42 | 53.48 |
| out at vdd/2 | 52.71 | 54.99 |

The summing nodes carry no offset (sp − sn averages 0.00 and −0.06 mV over
a period) and the differential path holds 50.15 %. The error is made where
the signal becomes single-ended, at cmp and in the buffer.

## Cause

At ss and 2.0 GHz the last comparator stage (0.8/1.4 um) drives the buffer
input (2/4 um), its own cross-coupling, 3 fF of route in the comparator and
5 fF more in `circuits/distip.spice`. Its edges took 95 ps (rise) and 86 ps
(fall) from 20 to 80 % in a half period of 250 ps. The first buffer inverter
trips below vdd/2 at the cold corner, so with such slow edges its low pulse
widens, and mid no longer reaches the rail (1.00 V at code 0 and 0.95 V at
code 43 on a 1.08 V supply). The second inverter widens the pulse again.

Code 43 is worse because its summing wave is smaller (172 mV peak to peak
against 221 mV at code 0), so the difference stage swings more slowly
(out2_sp rises in 76 ps against 59 ps) and every later edge is slower too.

The comparator bias also matters. In the core ibc sits at 0.646 V at ss,
against 0.652 V with the ideal 5 uA of the block testbench, so the first
stage runs at a little less current. The comparator and buffer alone,
driven with the recorded sp and sn by ideal sources (a scratch experiment),
gave 52.67 and 54.72 % with the recorded ibc and 52.32 and 53.72 % with an
ideal 5 uA. That is part of why the block testbench missed the error.

## Attempts

Every figure below is from the schematic comparator and buffer with the DAC
array extracted, at 2.0 GHz and band 3. A replay is the scratch experiment
described above, with the recorded sp, sn and ibc of the run named.

1. Top-level cmp load removed (scratch core at ss, `xwcmp` at 0.001 fF).
   50.85 % at code 0 and 51.88 % at code 43, cmp edges 86 and 76.5 ps. The
   load accounts for about half of the error, but the buffer still adds
   1 % at code 43, and the wire is real, so the load was kept.
2. Buffer as a four-stage taper of 2.5 (0.4/0.8, 1/2, 2.5/5 and 6/12 um),
   with the balancing load on out4_sn resized to the new input. Replay at
   ss 49.25 and 49.81 %. `signoff sim` of duty_2g0: 49.17 and 49.73 % at ss,
   49.53 and 49.58 % at tt, 49.56 and 49.69 % at ff. cmp edges 77.5 and 70
   ps at ss, and mid swings from rail to rail. The rotation at ff was 7.71 degrees (`signoff sim` of
   rotate, against 7.70 in CI), so the change does not touch the law.
3. Comparator output stages doubled with the two-stage buffer kept (replay
   at ss). 52.84 and 58.34 %. cmp became faster (82.5 and 64.5 ps) but
   unbalanced, because the ratio of the last stage had been set for 50 % at
   ss with the old load. Rejected.
4. Buffer input 1.2/2.4 um with the two-stage buffer (replay at ss). 51.96
   and 53.76 %. Without the top-level 5 fF as well, 51.11 and 52.06 %.
   Rejected.
5. First-stage bias resistors 40 and 100 kohm on top of attempt 2, for the
   rotation (see below). `signoff sim` of duty_2g0 at ss: 49.28 and
   49.93 %. Supply at tt 1.255 mA (`signoff sim` of supply, limit 1.7).
6. Two-stage buffer with wider PMOS devices, 2/5 um at the input (with the
   balancing load to match) and then also 6/15 um at the output (replays at
   ss). 47.98 and 49.89 %, then 49.77 and 52.15 %. The spread between the
   two codes stays near 2 %, because mid still misses the rail at code 43.
   Rejected.
7. One inverter stage after the difference stage instead of two, with a
   three-stage buffer, to keep the number of inversions of the first cut
   (replay at ss). The single stage could not flip its cross-coupled pair
   from out2 and out stayed high. Rejected.
8. Attempt 2 with the output taken from the sn side and a three-stage buffer
   (0.4/0.8, 1.5/3 and 6/12 um), one stage shorter (replay at ss). 55.92 and
   54.44 %, because the last comparator stage is ratioed for the other edge.
   Rejected.

The first cut at tt and ff, in the same scratch copy of the deck, gave
49.65 and 49.62 % (tt) and 49.88 and 49.86 % (ff). Attempt 2 keeps both
corners within 0.5 % of 50, and attempt 5 is the design now in
`circuits/distip_comparator.spice` and `circuits/distip_buffer.spice`.

## Cost

The two added inverters and the larger resistors delay the output. At 2.0
GHz, band 3, the pulse centre of code 0 moved from 350 to 86 degrees after
the lo_ip edge at ss (attempt 5), and from 198 to 250 degrees at tt and 107
to 144 at ff (attempt 2). At tt the centre of code 43 is now at 325 degrees,
beyond the end of the sweep and step windows, which run from 45 degrees
before the lo_ip edge to 315 after it. Above about code 36 the 2.0 GHz sweep
at tt would then read the first cycle after each code change instead of the
second. The windows belong to the benches and have not been moved here.

## Rotation at ff

The rotation row reads code 32, where the law bows. With 20 and 50 kohm the
bias resistors leak sp and sn at the LO frequency through the 50 fF
couplings, which is the part of the bow that the comparator adds at ff (see
the note Static phase law at held codes). With 40 and 100 kohm, `signoff sim`
of rotate at ff gave 3.75 degrees against 6, with the code-32 points at
+2.98, +3.61, +3.75 and +3.60 degrees and the quadrant points within 1.1
degrees. The same design gave 2.80 degrees at tt and 5.43 at ss, against
4.29 and 5.08 in CI, so ss lost 0.35 degrees and keeps 0.57 of margin.
Start-up at tt took 53.9 ns (`signoff sim` of startup, limit 100).

Not run with the final design: the sweep and step benches, the law bench,
rotation at ss beyond the one run above, start-up at ss and ff, and the
comparator block testbench.
