* CSA reference node: AC corner of the filter on ibias
* Section tt of the kit holds the MIM at its nominal corner.
.lib "@LIBRARY@" tt
.include "@NETLIST@"
.temp 27

* supply, reference and the bench loads
xdut in out ibias vdd 0 csa
vsup vdd 0 dc 3.3
iref vdd ibias dc 1u
cd in 0 100f
cl out 0 50f

* test current into ibias, 1 A so that v(ibias) reads as the impedance
iac 0 ibias dc 0 ac 1

.control
set num_threads=1
option numdgt=7
ac dec 100 1k 1g

* fall of 3 dB from the first point, interpolated between points
let zlow_ohm = vm(ibias)[0]
let target = zlow_ohm / sqrt(2)
if vm(ibias)[length(frequency) - 1] > target
  echo Error: v(ibias) does not fall by 3 dB within the sweep
  quit 1
end
meas ac corner_hz when vm(ibias)=target fall=1

* conductance and capacitance at ibias from the first point
let admittance = 1 / v(ibias)
let glow_s = real(admittance[0])
let clow_f = imag(admittance[0]) / (2 * pi * real(frequency[0]))
print zlow_ohm glow_s clow_f
print corner_hz
.endc
.end
