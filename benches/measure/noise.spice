* Measurement lines of the noise bench: ENC through the noiseless CR-RC shaper.
* benches/noise.sch and the CACE template cace/templates/noise.sch both read this file.
.param qin=1f tq=1n tpulse=100n tstop=600n
.csparam tpulse={tpulse}
.csparam tstop={tstop}
.control
set num_threads=1
set sqrnoise

* shaped output noise, 10 Hz to 10 GHz around both shaper corners
noise v(sh) iq dec 20 10 10g
if onoise_total > 0
  set noise_v2 = $&onoise_total
else
  echo Error: the integrated output noise is not a positive number
  quit 1
end

* shaped peak for the known charge, from the level before it
* steps of 0.2 ns: 50 ps steps move enc_e by less than 0.1%
tran 0.2n $&tstop
meas tran charge integ i(vq) from=0 to=$&tstop
meas tran baseline find v(sh) at=$&tpulse
meas tran low min v(sh) from=$&tpulse to=$&tstop
meas tran high max v(sh) from=$&tpulse to=$&tstop
let peak = high - baseline
if baseline - low > peak
  let peak = baseline - low
end
if peak < 1e-5
  echo Error: the shaper output moves by less than 10 uV after the charge pulse
  quit 1
end
if abs(v(sh)[length(v(sh)) - 1] - baseline) > 0.5 * peak
  echo Error: the shaped pulse has not returned towards its baseline within the transient
  quit 1
end

* noise over the peak of one electron
let electrons = charge / echarge
let enc_e = sqrt($noise_v2) * electrons / peak
print enc_e
.endc
