* model_opamp_spread: gain, bandwidth and output common mode of op-amp instances
Vdd vdd 0 {vdd}
Vcm vcm 0 1.2
Vpwr pwr_on 0 {vdd}
Vpwrb pwr_on_b 0 0
Vdrive drive 0 dc 0 ac 1
Vload load 0 1.2

* Each op-amp is closed at DC only: E sources return its differential output through 1 kH and hold
* its input common mode at 1.2 V, and 1 F couples the drive. Each is fed its bias line's current. The
* instances are written by the yield record.
.include opamp_pool.inc

.control
set num_threads=1
set filetype=binary
option rshunt=1e12
op
write opamp_op.raw
ac dec 20 1k 2meg
write opamp_ac.raw
.endc
.end
