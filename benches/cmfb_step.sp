DISTIP core without the decoder, common-mode current step with the LO running, code 32, 1.2 GHz, band 1
.include benches/lo_driver.spice

.param freq=1.2e9 per={1/freq}
.param bandbit0=1 bandbit1=0
.param hold=15n
.param after=30n
.param step=15u
* The decoder is left out, because at a static code its outputs sit at the
* rails and its devices would double the CPU time of the three corners.
.csparam per={per}
.csparam hold={hold}
.csparam after={after}
.include model/core.spice

* STEERING, CODE 32
vsaon sgaon 0 {vdd}
vsbon sgbon 0 0
vsaoff sgaoff 0 0
vsboff sgboff 0 {vdd}
.include benches/static_steering_32.spice

* COMMON-MODE STEP
* About 10 % more sink current on both summing nodes, as a band or supply step would give.
istepp sp 0 pulse(0 {step} {hold} 100p 100p 1 2)
istepn sn 0 pulse(0 {step} {hold} 100p 100p 1 2)

.control
set num_threads=1
save v(sp) v(sn) v(lo_ip)
let stop = hold + after
tran 10p $&stop

* COMMON MODE ONCE A CYCLE
* Read at the same LO phase every cycle, so the ripple at twice the LO drops out.
let cycles = floor(stop/per) - 1
let common = vector(cycles)
let moments = vector(cycles)
let k = 0
while k < cycles
  let moment = (k + 1)*per
  meas tran sample find v(sp) at=$&moment
  let upper = sample
  meas tran sample find v(sn) at=$&moment
  let common[k] = (upper + sample)/2
  let moments[k] = moment
  let k = k + 1
end

* SETTLING AFTER THE STEP
let final = mean(common[cycles-6,cycles-1])
let first = floor(hold/per)
let before = common[first-1]
let settle = 0
let peak = 0
let k = first
while k < cycles
  let deviation = abs(common[k] - final)
  if deviation > peak
    let peak = deviation
  end
  if deviation > 0.005
    let settle = moments[k] - hold
  end
  let k = k + 1
end
let settle_ns = settle*1e9
let shift_mv = 1000*(final - before)
let peak_mv = 1000*peak
echo "settle_ns = $&settle_ns"
echo "shift_mv = $&shift_mv"
echo "peak_mv = $&peak_mv"
.endc
.end
