* model_sensitivity: each unit kind's conductances against vc1, vc2 and its common modes, at every code
.param code=32
.param forward=1
.include $ROOT/benches/vcgen_env.inc
Xd0 ibn0 ibn0 vdd vdd sg13_hv_pmos w=20u l=2u ng=2

* common modes from the filter, then the instances, both written by the yield record
.include bias.inc
.include sensitivity.inc
.save v(vc1) v(vc2)

.control
set num_threads=1
set filetype=binary
option rshunt=1e12

* forward conductances over the code sweep, then the output loads
dc Vcode 0 63 1
write sensitivity_forward.raw
alterparam forward=0
reset
dc Vcode 0 63 1
write sensitivity_load.raw
.endc
.end
