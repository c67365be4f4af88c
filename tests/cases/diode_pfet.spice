* Diode-connected pfet_g5v0d10v5: gm, Cgg, gds and noise
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27

* diode sets the gate-source voltage for a forced current
vdd s 0 dc 3.3
xd dd dd s s sky130_fd_pr__pfet_g5v0d10v5 w=14 l=1 nf=2
ib dd 0 dc 0.5u

* copy of the device driven by voltage sources at the diode's bias
vsg sg 0 dc 0 ac 1
vsd sd 0 dc 0
xs sd sg s s sky130_fd_pr__pfet_g5v0d10v5 w=14 l=1 nf=2
hs sense 0 vsd 1

.control
set num_threads=1
option numdgt=7
let point = 0
foreach current 5e-7 2e-5
  let point = point + 1
  alter ib dc = $current
  op
  let vgate = v(dd)
  let vg = v(dd) - 3.3
  echo "vgs_$&point = $&vg"

  * gm and Cgg by small signal at 1 MHz, drain held at the gate
  alter vsg dc = $&vgate
  alter vsd dc = $&vgate
  ac lin 1 1e6 1e6
  let idrain = real(i(vsd))
  let gm = abs(real(i(vsd)))
  let cgg = -imag(i(vsg)) / (2 * pi * 1e6)
  echo "gm_$&point = $&gm"
  echo "cgg_$&point = $&cgg"
  op
  let id = abs(i(vsd))
  echo "id_$&point = $&id"

  * input noise at 1 Hz, and drain noise at 100 MHz, where the input
  * noise would be lowered by the gain that Cgd adds
  noise v(sense) vsg dec 1 1 1e8
  setplot previous
  let sv1 = inoise_spectrum[0] * inoise_spectrum[0]
  let sdw = onoise_spectrum[8] * onoise_spectrum[8]
  echo "sv1_$&point = $&sv1"
  echo "sdw_$&point = $&sdw"
  destroy all

  * gds by finite difference at a drain-source voltage of 1.65 V
  dc vsd 1.64 1.66 0.01
  let ilow = abs(i(vsd)[0])
  let ic = abs(i(vsd)[1])
  let ihigh = abs(i(vsd)[2])
  let gds = abs(ihigh - ilow) / 0.02
  echo "idsat_$&point = $&ic"
  echo "gds_$&point = $&gds"
  destroy all
end
echo "diode done"
.endc
.end
