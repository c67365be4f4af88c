* Measurement lines of the pulse bench: gain and 10% to 90% rise time of the step from 1 fC.
* benches/pulse.sch and the CACE template cace/templates/pulse.sch both read this file.
.param qin=1f tq=1n tpulse=50n tstop=500n
.csparam tpulse={tpulse}
.csparam tstop={tstop}
.control
set num_threads=1
* steps of 0.1 ns: 20 ps steps move the gain and rise time by less than 0.1%
tran 0.1n $&tstop

* injected charge and the output level just before it
meas tran charge integ i(vq) from=0 to=$&tstop
meas tran baseline find v(out) at=$&tpulse
meas tran low min v(out) from=$&tpulse to=$&tstop
meas tran high max v(out) from=$&tpulse to=$&tstop

* fold the step so that it always grows positive
let swing = baseline - v(out)
if high - baseline > baseline - low
  let swing = v(out) - baseline
end
meas tran peak max swing from=$&tpulse to=$&tstop
if peak < 1e-4
  echo Error: out moves by less than 0.1 mV after the charge pulse
  quit 1
end
if swing[length(swing) - 1] > 0.999 * peak
  echo Error: the output step has not peaked within the transient
  quit 1
end

* edges at 10% and 90% of the step
let level10 = 0.1 * peak
let level90 = 0.9 * peak
let t10 = -1
let t90 = -1
meas tran t10 when swing=$&level10 rise=1 td=$&tpulse
meas tran t90 when swing=$&level90 rise=1 td=$&tpulse
if t10 < 0 or t90 < t10
  echo Error: no 10% to 90% edge on out
  quit 1
end

let gain_mv_fc = peak * 1e3 / (charge * 1e15)
let rise_ns = (t90 - t10) * 1e9
print gain_mv_fc rise_ns
.endc
