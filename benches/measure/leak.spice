* Measurement lines of the leak bench: shift of the output level with the sensor leakage.
* benches/leak.sch and the CACE template cace/templates/leak.sch both read this file.
.control
set num_threads=1

* levels with the leakage, kept in the constants plot
let out_leak = 0
let in_leak = 0

* operating point with the leakage
op
let const.out_leak = v(out)
let const.in_leak = v(in)

* and without it
alter ileak dc = 0
op
let out_clean = v(out)
let in_clean = v(in)
echo in: $&in_clean V without the leakage, $&const.in_leak V with it
echo out: $&out_clean V without the leakage, $&const.out_leak V with it

let shift_mv = abs(const.out_leak - out_clean) * 1e3
print shift_mv
.endc
