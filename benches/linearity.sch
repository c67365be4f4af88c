v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Linearity of csa: seven charges from 1000 to 25000 e- in turn, nonlinearity against the proportional line and rise time at full scale} 0 -720 0 0 0.4 0.4 {}
T {Each charge runs in its own transient, so every step starts from the same operating point.} 0 -670 0 0 0.3 0.3 {}
N 400 -320 360 -320 {lab=in}
N 400 -260 360 -260 {lab=ibias}
N 480 -360 480 -400 {lab=vdd}
N 480 -240 480 -200 {lab=0}
N 560 -300 600 -300 {lab=out}
C {design/csa/csa.sym} 480 -300 0 0 {name=xdut}
C {lab_pin.sym} 360 -320 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 360 -260 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 -400 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {gnd.sym} 480 -200 0 0 {name=l4 lab=0}
C {lab_pin.sym} 600 -300 0 1 {name=l5 sig_type=std_logic lab=out}
C {vsource.sym} 40 -300 0 0 {name=Vsup value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 40 -330 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {gnd.sym} 40 -270 0 0 {name=l7 lab=0}
C {isource.sym} 200 -300 0 0 {name=Iref value=1u}
C {lab_pin.sym} 200 -330 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -270 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {capa.sym} 760 -300 0 0 {name=Cd value=\{cd\} m=1}
C {lab_pin.sym} 760 -330 0 1 {name=l10 sig_type=std_logic lab=in}
C {gnd.sym} 760 -270 0 0 {name=l11 lab=0}
C {capa.sym} 920 -300 0 0 {name=Cl value=50f m=1}
C {lab_pin.sym} 920 -330 0 1 {name=l12 sig_type=std_logic lab=out}
C {gnd.sym} 920 -270 0 0 {name=l13 lab=0}
C {isource.sym} 1100 -300 2 1 {name=Iq value="pulse(0 \{qin / tq\} \{tpulse\} 10p 10p \{tq - 10p\} 1)"}
C {gnd.sym} 1100 -270 0 0 {name=l14 lab=0}
C {lab_pin.sym} 1100 -330 0 1 {name=l15 sig_type=std_logic lab=q}
C {ammeter.sym} 1440 -300 0 0 {name=Vq savecurrent=false}
C {lab_pin.sym} 1440 -330 0 1 {name=l16 sig_type=std_logic lab=q}
C {lab_pin.sym} 1440 -270 0 1 {name=l17 sig_type=std_logic lab=in}
C {code_shown.sym} 1600 -720 0 0 {name=control only_toplevel=true value="
.param cd=100f
.param qin=1f tq=1n tpulse=20n tstop=300n
.csparam tpulse=\{tpulse\}
.csparam tstop=\{tstop\}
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
"}
