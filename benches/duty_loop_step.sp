DISTIP duty loop, current step on one first-stage gate, code 0 held, 2.0 GHz, band 3
.include benches/lo_driver.spice

.param freq=2.0e9 per={1/freq}
.param bandbit0=1 bandbit1=1
.param settled=40n
.param after=30n
.csparam per={per}
.csparam settled={settled}
.csparam after={after}
.csparam supply={vdd}
.include model/core.spice

* STEERING, CODE 0
vsaon sgaon 0 0
vsbon sgbon 0 {vdd}
vsaoff sgaoff 0 0
vsboff sgboff 0 {vdd}
.include benches/static_steering.spice

* CURRENT STEP
* 0.2 V through 0.8 Mohm adds 0.25 uA on gaten_sp, about 4.6 % of duty at ss
* and 1.6 % at ff before the loop answers. The source rests near the gate
* level, so the loop starts close to its centre at every corner.
vstep stepsource 0 pulse(0.55 0.75 {settled} 40p 40p 1 2)
xrstep stepsource gaten_sp vss rhigh w=0.5u l=294u

.control
set num_threads=1
save v(out)
let stop = settled + after
tran 10p $&stop

* DUTY OF EVERY CYCLE
let half = supply/2
let cycles = floor((stop - 4n)/per) - 2
let duty = vector(cycles)
let moments = vector(cycles)
let k = 0
while k < cycles
  let start = 4n + k*per
  meas tran rising when v(out)=$&half rise=1 td=$&start
  meas tran falling when v(out)=$&half fall=1 td=$&rising
  meas tran next when v(out)=$&half rise=1 td=$&falling
  let duty[k] = 100*(falling - rising)/(next - rising)
  let moments[k] = rising
  let k = k + 1
end

* SETTLING AFTER THE STEP
* The loop must return to the duty it held before the step. A duty that is
* still 0.5 % away from it in the last cycle reads as one cycle past the
* window, so a loop that never returns cannot pass. Overshoot is the largest
* excursion below the duty before the step, because the step raises it.
let final = mean(duty[cycles-8,cycles-1])
let first = 0
let k = 0
while k < cycles
  if moments[k] < settled
    let first = k + 1
  end
  let k = k + 1
end
let before = mean(duty[first-4,first-1])
let settle = 0
let peak = 0
let under = 0
let k = first
while k < cycles
  let deviation = duty[k] - before
  if abs(deviation) > peak
    let peak = abs(deviation)
  end
  if -deviation > under
    let under = -deviation
  end
  if abs(deviation) > 0.5
    let settle = moments[k] + per - settled
  end
  let k = k + 1
end
if abs(duty[cycles-1] - before) > 0.5
  let settle = after + per
end
let settle_ns = settle*1e9
let residual_pct = final - before
let duty_before_pct = before
let duty_final_pct = final
let peak_pct = peak
let overshoot_pct = under
echo "duty_before_pct = $&duty_before_pct"
echo "duty_final_pct = $&duty_final_pct"
echo "peak_pct = $&peak_pct"
echo "overshoot_pct = $&overshoot_pct"
echo "residual_pct = $&residual_pct"
echo "settle_ns = $&settle_ns"
rusage time
.endc
.end
