* One nfet_g5v0d10v5 behind a noiseless CR-RC shaper: shaped noise and gate step response
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param width=14 length=1 current=10u tp=5u step=0.2m
.param tstart=1u tstop={tstart + 8 * tp}
.csparam current={current}
.csparam step={step}
.csparam tstart={tstart}
.csparam tstop={tstop}

* find the first gate voltage with a diode copy
xd dd dd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length} nf=1
ib 0 dd dc {current}

* bias the device on ideal sources, drain at the 1.65 V of the tables
vg g gs dc 0 ac 1
vstep gs 0 dc 0 pulse(0 {step} {tstart} 10n 10n 1 2)
vd d 0 dc 1.65
xm d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length} nf=1

* sense the drain current at 1 V per uA. The gain is negative because the
* current of vd flows out of its positive node into the drain.
hsense sense 0 vd -1meg

* shape with a CR-RC of noiseless elements, peaking at tp
cdiff sense hp 1p
rdiff hp 0 {tp / 1p} noisy=0
ebuf lp 0 hp 0 1
rint lp sh {tp / 1p} noisy=0
cint sh 0 1p

.control
set num_threads=1
set sqrnoise
option numdgt=7

* start from the diode's gate voltage
op
set vgate = $&v(dd)

* correct the gate for the current at 1.65 V on the drain
repeat 3
  alter vg dc = $vgate
  op
  let gate = $vgate + (current + i(vd)) / @m.xm.msky130_fd_pr__nfet_g5v0d10v5[gm]
  set vgate = $&gate
end

* read the operating point
alter vg dc = $vgate
op
let vgs = $vgate
let id = -i(vd)
let gm = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[gm]
let cgg = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[cgg]
print vgs id gm cgg
showmod m.xm.msky130_fd_pr__nfet_g5v0d10v5 : cgso cgdo

* integrate the shaped noise from 1 Hz to 100 MHz, around the shaper's corner
noise v(sh) vg dec 20 1 1e8 1
print all
if onoise_total > 0
  let noise_v2 = onoise_total
  print noise_v2
else
  echo Error: the integrated output noise is not a positive number
  quit 1
end

* take the shaped peak of the gate step from the level before it
tran 10n $&tstop
meas tran baseline find v(sh) at=$&tstart
meas tran high max v(sh) from=$&tstart to=$&tstop
meas tran tpeak when v(sh)=high
let peak = high - baseline
print peak
.endc
.end
