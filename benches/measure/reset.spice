* Measurement lines of the reset bench: time for the step from 1 fC to fall back to 37%,
* and the excursion of the output past its baseline after the return.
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

* largest excursion past the baseline after the first fall through 37%
* With leakage flowing, the output can return beyond its baseline after a
* large charge, opposite to the step. The figure is
* negative when out stays short of its baseline to the end of the window,
* and it then gives the closest approach. The samples before t37 are set
* far below, because meas reads 0 for a window that it cannot find.
let after = time ge t37
let beyond = -swing * after - 1e3 * (1 - after)
let past = vecmax(beyond)
if past < -100
  echo Error: no sample of out after its fall through 37%
  quit 1
end

let decay_us = (t37 - tpulse) * 1e6
let overshoot_pct = past * 100 / peak
print decay_us overshoot_pct
.endc
