* Measurement lines of the reset bench: time for the step from 1 fC to fall back to 37%.
* benches/reset.sch and the CACE template cace/templates/reset.sch both read this file.
.param qin=1f tq=1n tpulse=50n tstop=40u
.csparam tpulse={tpulse}
.csparam tstop={tstop}
.control
set num_threads=1
* a 40 us window judges the 30 us limit; a slower return fails
tran 5n $&tstop

* output level just before the charge and its extremes after it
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

* first fall through 1/e of the peak
let level37 = peak / exp(1)
let t37 = -1
meas tran t37 when swing=$&level37 fall=1 td=$&tpulse
if t37 < 0
  echo Error: out does not return to 37% of its step within the 40 us transient
  quit 1
end

let decay_us = (t37 - tpulse) * 1e6
print decay_us
.endc
