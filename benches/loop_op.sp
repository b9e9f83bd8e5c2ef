* loop_op: operating point of the whole filter as the loop bench drives it
.include $ROOT/benches/common_core.inc
.include $ROOT/benches/loop_circuit.inc

.control
set num_threads=1
set filetype=binary

* output common mode of each integrator against vcm
op
write loop_op.raw v(vcm) v(xdut.xfilter.xi1.oap) v(xdut.xfilter.xi1.oan) v(xdut.xfilter.xi2.oap) v(xdut.xfilter.xi2.oan) v(xdut.xfilter.xi3.oap) v(xdut.xfilter.xi3.oan) v(xdut.xfilter.xi4.oap) v(xdut.xfilter.xi4.oan)
.endc
.end
