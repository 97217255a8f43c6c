DISTIP comparator and buffer block check

* CORNER
* ss: mos_ss, res_wcs, cap_wcs, supply 1.08, temp -40. ff: mos_ff, res_bcs, cap_bcs, supply 1.32, temp 85.
* Run from benches/ with the kit's .spiceinit beside the deck and PDK=ihp-sg13g2, whose
* source path finds the model libraries under PDK_ROOT.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param supply=1.2
.temp 27

.include ../circuits/distip_comparator.spice
.include ../circuits/distip_buffer.spice
.include lo_driver.spice

* STIMULUS
* Each summing node takes (1 - code/64) of the current on the I phase and code/64 on the Q phase,
* which is the waveform of quadrant 0. The LO phases start where the wave crosses its mean, so the
* coupling capacitors begin the run charged to their steady state.
.param freq=1.2e9 slope=0.435e9 scale=1 code=0 powerup=0
.param period={1/freq}
.param shift={period/4 + code*period/256}
.param first={period/2 - shift}
.param edge=2p
.param inode={scale*slope*275f}
vloi loi 0 pwl(0 0 1p 1 {first-edge} 1 {first+edge} -1 {first+period/2-edge} -1
+ {first+period/2+edge} 1 {first+period-edge} 1) r={first-edge}
vloq loq 0 pwl(0 0 1p 1 {first+period/4-edge} 1 {first+period/4+edge} -1 {first+3*period/4-edge} -1
+ {first+3*period/4+edge} 1 {first+5*period/4-edge} 1) r={first+period/4-edge}
gip 0 sp loi 0 {inode*(1-code/64)}
gqp 0 sp loq 0 {inode*code/64}
gin sn 0 loi 0 {inode*(1-code/64)}
gqn sn 0 loq 0 {inode*code/64}
iacp 0 sp dc 0 ac 0.5
iacn 0 sn dc 0 ac -0.5

* SUMMING NODES
csp sp 0 275f
csn sn 0 275f
rsp sp cm 20k
rsn sn cm 20k
vcm cm 0 0.85
vsense sp spin 0

* SUPPLIES
vcomp vcomp 0 pwl(0 {supply*(1-powerup)} 10n {supply})
vbuf vbuf 0 pwl(0 {supply*(1-powerup)} 10n {supply})
vload vdd_load 0 {supply}
ibias vcomp ibc 5u

* BLOCKS
xcmp spin sn ibc cmp gaten_sp gaten_sn vcomp 0 distip_comparator
xbuf cmp out vbuf 0 distip_buffer
xdrv out pa vdd_load 0 lo_driver

.option method=gear reltol=1e-4

.control
set num_threads=1

* FIRST STAGE, SMALL SIGNAL
op
let out1_sp = v(xcmp.out1_sp)
let gatep_sp = v(xcmp.gatep_sp)
let gaten_sp = v(gaten_sp)
let idd_idle = -i(vcomp)
echo "BIAS gaten_sp $&gaten_sp gatep_sp $&gatep_sp out1_sp $&out1_sp comparator idle current $&idd_idle"
ac dec 50 1meg 100g
let gain1 = mag((v(xcmp.out1_sp)-v(xcmp.out1_sn))/(v(sp)-v(sn)))
let cin = imag(i(vsense)/v(spin))/(2*pi*frequency)
meas ac gpeak max gain1
meas ac g1g2 find gain1 at=1.2e9
meas ac g2g0 find gain1 at=2e9
let g3db = gpeak/sqrt(2)
meas ac flow when gain1=g3db rise=1
meas ac fhigh when gain1=g3db fall=last
meas ac funity when gain1=1 fall=last
meas ac cin2g0 find cin at=2e9
let tauhigh = 1/(2*pi*fhigh)
let tauunity = 1/(2*pi*funity)
echo "AC first stage: peak gain $&gpeak, gain at 1.2 GHz $&g1g2, gain at 2.0 GHz $&g2g0"
echo "AC band $&flow to $&fhigh Hz (upper corner time constant $&tauhigh s), unity gain $&funity Hz (time constant $&tauunity s)"
echo "AC capacitance seen by sp at 2 GHz $&cin2g0 F"

* TRANSIENT CASES
* case: 0 nominal, 1-2 slope 0.6 and 1.4, 3-11 codes 8 to 62, 12 at 2.0 GHz
* Vectors that outlive one run are kept in the const plot.
setplot const
compose freqs values 1.2e9 1.2e9 1.2e9 1.2e9 1.2e9 1.2e9 1.2e9 1.2e9 1.2e9 1.2e9 1.2e9 1.2e9 2.0e9
compose slopes values 0.435e9 0.435e9 0.435e9 0.435e9 0.435e9 0.435e9 0.435e9 0.435e9 0.435e9 0.435e9 0.435e9 0.435e9 0.696e9
compose scales values 1 0.6 1.4 1 1 1 1 1 1 1 1 1 1
compose codes values 0 0 0 8 16 24 32 40 48 56 60 62 0
let ncase = length(codes)
* A case whose measures fail keeps -1 in these vectors and is counted below.
let dcmp = vector(ncase)*0 - 1
let dout = vector(ncase)*0 - 1
let dutycmp = vector(ncase)*0 - 1
let dutyout = vector(ncase)*0 - 1
let icmp = vector(ncase)*0 - 1
let ibf = vector(ncase)*0 - 1
let tstop = 12n
let vsup = 0
let k = 0
while const.k < const.ncase
  let f = const.freqs[const.k]
  let s = const.slopes[const.k]
  let a = const.scales[const.k]
  let c = const.codes[const.k]
  alterparam freq = $&f
  alterparam slope = $&s
  alterparam scale = $&a
  alterparam code = $&c
  reset
  save v(sp) v(sn) v(cmp) v(out) v(vcomp) i(vcomp) i(vbuf)
  tran 1p $&const.tstop
  let tend = const.tstop
  let t0 = tend - 2.5/f
  let t4 = tend - 4/f
  let vdiff = v(sp) - v(sn)
  meas tran vsupply avg v(vcomp) from=$&t4 to=$&tend
  let const.vsup = vsupply
  let half = vsupply/2
  meas tran tinr when vdiff=0 rise=1 td=$&t0
  meas tran tinf when vdiff=0 fall=1 td=$&tinr
  meas tran tcr when v(cmp)=$&half rise=1 td=$&tinr
  meas tran tcf when v(cmp)=$&half fall=1 td=$&tcr
  meas tran tcr2 when v(cmp)=$&half rise=1 td=$&tcf
  meas tran tor when v(out)=$&half rise=1 td=$&tinr
  meas tran tof when v(out)=$&half fall=1 td=$&tor
  meas tran tor2 when v(out)=$&half rise=1 td=$&tof
  meas tran icomp avg i(vcomp) from=$&t4 to=$&tend
  meas tran ibuffer avg i(vbuf) from=$&t4 to=$&tend
  let x1 = (tcr + tcf - tinr - tinf)/2
  let x2 = (tor + tof - tinr - tinf)/2
  let x3 = 100*(tcf - tcr)/(tcr2 - tcr)
  let x4 = 100*(tof - tor)/(tor2 - tor)
  let x5 = -icomp
  let x6 = -ibuffer
  let const.dcmp[const.k] = x1
  let const.dout[const.k] = x2
  let const.dutycmp[const.k] = x3
  let const.dutyout[const.k] = x4
  let const.icmp[const.k] = x5
  let const.ibf[const.k] = x6
  if const.k = 0
    let lo1 = 0.1*vsupply
    let lo2 = 0.2*vsupply
    let hi2 = 0.8*vsupply
    let hi1 = 0.9*vsupply
    let tmid = tor + 0.25/f
    meas tran rise28 trig v(out) val=$&lo2 rise=1 td=$&tinr targ v(out) val=$&hi2 rise=1 td=$&tinr
    meas tran rise19 trig v(out) val=$&lo1 rise=1 td=$&tinr targ v(out) val=$&hi1 rise=1 td=$&tinr
    meas tran fall28 trig v(out) val=$&hi2 fall=1 td=$&tmid targ v(out) val=$&lo2 fall=1 td=$&tmid
    meas tran fall19 trig v(out) val=$&hi1 fall=1 td=$&tmid targ v(out) val=$&lo1 fall=1 td=$&tmid
    echo "EDGES at out, 1.2 GHz: rise 20-80 $&rise28, fall 20-80 $&fall28, rise 10-90 $&rise19, fall 10-90 $&fall19 s"
  end
  echo "CASE $&const.k freq $&f slope $&s scale $&a code $&c"
  echo "  pulse-centre delay to cmp $&x1 s, to out $&x2 s; duty cmp $&x3 %, out $&x4 %; current comparator $&x5 A, buffer $&x6 A"
  let const.k = const.k + 1
end

* SUMMARY
setplot const
let slopechange = dout[1] - dout[2]
compose codelist values 0 8 16 24 32 40 48 56 60 62
let codedelays = vector(10)
let codedelays[0] = dout[0]
let j = 1
while j < 10
  let codedelays[j] = dout[j + 2]
  let j = j + 1
end
let coderange = vecmax(codedelays) - vecmin(codedelays)
let perstep = vector(9)
let j = 0
while j < 9
  let perstep[j] = (codedelays[j + 1] - codedelays[j])/(codelist[j + 1] - codelist[j])
  let j = j + 1
end
let stepmax = vecmax(perstep)
let stepmin = vecmin(perstep)
let failed = 0
let j = 0
while j < ncase
  if dout[j] < 0
    let failed = failed + 1
  end
  let j = j + 1
end
echo "FAILED cases: $&failed"
echo "SLOPE delay at 0.6x minus delay at 1.4x: $&slopechange s"
echo "CODE spread of delay over codes 0 to 62 at 1.2 GHz: $&coderange s, change per code between listed codes $&stepmin to $&stepmax s"

* POWER-UP
* vdd ramps over 10 ns with the summing nodes running. Delay and duty are read from windows that start at 15, 20, 30 and 36 ns.
alterparam freq = 1.2e9
alterparam slope = 0.435e9
alterparam scale = 1
alterparam code = 0
alterparam powerup = 1
reset
save v(sp) v(sn) v(out) i(vcomp)
tran 1p 40n
let vdiff = v(sp) - v(sn)
let half = const.vsup/2
foreach tstart 15n 20n 30n 36n
  unlet tinr tinf tor tof tor2
  let dpu = -1
  let dutypu = -1
  meas tran tinr when vdiff=0 rise=1 td=$tstart
  meas tran tinf when vdiff=0 fall=1 td=$&tinr
  meas tran tor when v(out)=$&half rise=1 td=$&tinr
  meas tran tof when v(out)=$&half fall=1 td=$&tor
  meas tran tor2 when v(out)=$&half rise=1 td=$&tof
  let dpu = (tor + tof - tinr - tinf)/2
  let dutypu = 100*(tof - tor)/(tor2 - tor)
  echo "POWER-UP from $tstart: pulse-centre delay to out $&dpu s, duty out $&dutypu %"
end
rusage time
.endc
.end
