* Measurement lines of the linearity bench: nonlinearity and full-scale rise time over seven charges.
* benches/linearity.sch and the CACE template cace/templates/linearity.sch both read this file.
.param qin=1f tq=1n tpulse=20n tstop=300n
.csparam tpulse={tpulse}
.csparam tstop={tstop}
* tighten reltol: at the default 1e-3 the operating point can stop short of its equilibrium
.options reltol=1e-4
.control
set num_threads=1

* one peak, charge and rise time per charge, kept in the constants plot
let electron = 1.602176634e-19
let points = 7
let peaks = vector(points) * 0
let charges = vector(points) * 0
let rises = vector(points) * 0
let done = 0
foreach electrons 1000 2500 5000 10000 15000 20000 25000
  let qstep = $electrons * const.electron
  alterparam qin = $&qstep
  reset
  * steps of 0.2 ns: 0.1 ns steps move inl_pct and rise_fs_ns by less than 0.1%
  tran 0.2n $&tstop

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
    echo Error: out moves by less than 0.1 mV after $electrons e-
    quit 1
  end
  if swing[length(swing) - 1] > 0.999 * peak
    echo Error: the output step of $electrons e- has not peaked within the transient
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
    echo Error: no 10% to 90% edge on out at $electrons e-
    quit 1
  end

  if const.done >= const.points
    echo Error: more charges than the $&const.points points of the bench
    quit 1
  end
  let const.peaks[const.done] = peak
  let const.charges[const.done] = charge
  let rise = (t90 - t10) * 1e9
  let const.rises[const.done] = rise
  let const.done = const.done + 1
  echo point: $electrons e-, peak $&peak V, rise $&rise ns
end
setplot const

* every charge must have run, the last one at full scale
if done < points
  echo Error: only $&done of the $&points charges ran
  quit 1
end
let full_scale = 25000 * electron
if abs(charges[points - 1] / full_scale - 1) > 0.01
  echo Error: the largest charge is not 25000 e-
  quit 1
end

* proportional line through the origin by least squares
let slope = mean(charges * peaks) / mean(charges * charges)
let deviation = abs(peaks - slope * charges) / (slope * charges)
let inl_pct = 100 * vecmax(deviation)
let rise_fs_ns = rises[points - 1]
print inl_pct rise_fs_ns
.endc
