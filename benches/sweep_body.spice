* CODE COUNTER THROUGH KIT INVERTERS
* Bit b of k = 0..63 toggles every 2^b steps of two LO cycles, so code k starts
* to settle lead before the lo_ip edge at hold + 2k.per.
vc0 c0b 0 pulse({vdd} 0 {hold-lead+2*per} 40p 40p {2*per-40p} {4*per})
vc1 c1b 0 pulse({vdd} 0 {hold-lead+4*per} 40p 40p {4*per-40p} {8*per})
vc2 c2b 0 pulse({vdd} 0 {hold-lead+8*per} 40p 40p {8*per-40p} {16*per})
vc3 c3b 0 pulse({vdd} 0 {hold-lead+16*per} 40p 40p {16*per-40p} {32*per})
vc4 c4b 0 pulse({vdd} 0 {hold-lead+32*per} 40p 40p {32*per-40p} {64*per})
vc5 c5b 0 pulse({vdd} 0 {hold-lead+64*per} 40p 40p {64*per-40p} {128*per})
xi0 code0 c0b vdrv 0 sg13g2_inv_8
xi1 code1 c1b vdrv 0 sg13g2_inv_8
xi2 code2 c2b vdrv 0 sg13g2_inv_8
xi3 code3 c3b vdrv 0 sg13g2_inv_8
xi4 code4 c4b vdrv 0 sg13g2_inv_8
xi5 code5 c5b vdrv 0 sg13g2_inv_8

* quadrant 0
xq0 quad0 vdrv vdrv 0 sg13g2_inv_1
xq1 quad1 vdrv vdrv 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lo_ip) v(out)
let stop = hold + 129*per + per/4
tran 10p $&stop
wrdata waves.txt v(lo_ip) v(out)

* MEASURED CYCLES
* Code k moves the units just after the lo_ip edge at hold + 2k.per, and the
* cycle after that one is measured. Its window is written to open an eighth
* of a period before that lo_ip edge. The align window holds the last cycle of
* code 0, and the measurement moves every window to open 135 degrees before
* that settled phase, because the output delay spans more than a period over
* corners and bands at 2.0 GHz.
echo "period $&per" > schedule.txt
let threshold = supply/2
echo "threshold $&threshold" >> schedule.txt
let start = hold - per - per/8
let finish = start + per
echo "align $&start $&finish" >> schedule.txt
let k = 0
while k < 64
  let start = hold + (2*k+1)*per - per/8
  let finish = start + per
  echo "window $&k $&start $&finish" >> schedule.txt
  let k = k + 1
end
.endc
