* Measurement lines of the op bench: supply current and output level at the operating point.
* benches/op.sch and the CACE template cace/templates/op.sch both read this file.
.control
set num_threads=1
op
let idd_ua = -i(vsup) * 1e6
let baseline_v = v(out)
print idd_ua baseline_v
.endc
