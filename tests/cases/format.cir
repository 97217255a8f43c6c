wrdata format of two pulse sources 97.3 degrees apart
* lo_ip crosses 0.6 V rising at 100 ps, out is centred 270.278 ps later, 400 ps wide
vref lo_ip 0 pulse(0 1.2 80p 40p 40p 460p 1n)
vout out 0 pulse(0 1.2 150.27778p 40p 40p 360p 1n)
vdd vdd 0 1.2
.control
set wr_singlescale
set wr_vecnames
tran 5p 4n
wrdata waves.txt v(lo_ip) v(out) v(vdd)
.endc
.end
