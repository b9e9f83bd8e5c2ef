* loop_nodes: operating point of the loop bench, every node, for the nodesets of its sweeps
.include $ROOT/benches/common_core.inc
.include $ROOT/benches/loop_circuit.inc

.control
set num_threads=1
op
set filetype=ascii
write loop_nodes.raw all

* The flat netlist tells which nodes sit on a voltage source. ngspice warns that it cuts the
* kit's long model lines here; the source lines are short and come out whole.
listing e > loop_listing.txt
.endc
.end
