* model_spread: mismatch of many unit and capacitor instances at one code, for the model's yield
.param code=32
.include $ROOT/benches/vcgen_env.inc
Xd0 ibn0 ibn0 vdd vdd sg13_hv_pmos w=20u l=2u ng=2

* common modes from the filter, then the instances, both written by the yield record
.include bias.inc
.include spread.inc

.control
set num_threads=1
set filetype=binary
option rshunt=1e12

* forward conductances, then the output loads, then the capacitors
op
write spread_forward.raw
.include spread_load.ctl
op
write spread_load.raw
ac lin 1 100k 100k
write spread_caps.raw
.endc
.end
