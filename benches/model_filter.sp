* model_filter: common modes and each op-amp's gain in place, at code 32
.param code=32
.include $ROOT/benches/common_core.inc

Vinp srcp 0 dc 1.2 ac 0.5
Vinn srcn 0 dc 1.2 ac 0.5 180
Vpwr pwr_on 0 {vddd}
Vfast fast_charge 0 0

.control
set num_threads=1
set filetype=binary
save v(inp) v(inn) v(outp) v(outn)
+ v(xdut.xfilter.s1p) v(xdut.xfilter.s1n) v(xdut.xfilter.v1p) v(xdut.xfilter.v1n)
+ v(xdut.xfilter.xi2.xcore.vgp) v(xdut.xfilter.xi2.xcore.vgn) v(xdut.xfilter.v2p) v(xdut.xfilter.v2n)
+ v(xdut.xfilter.xi3.vgp) v(xdut.xfilter.xi3.vgn) v(xdut.xfilter.v3p) v(xdut.xfilter.v3n)
+ v(xdut.xfilter.s4p) v(xdut.xfilter.s4n)

* operating point: the common modes that bias the units
op
let cm_in = (v(inp) + v(inn)) / 2
let cm_s1 = (v(xdut.xfilter.s1p) + v(xdut.xfilter.s1n)) / 2
let cm_out = (v(xdut.xfilter.v1p) + v(xdut.xfilter.v1n) + v(xdut.xfilter.v2p) + v(xdut.xfilter.v2n) + v(xdut.xfilter.v3p) + v(xdut.xfilter.v3n) + v(outp) + v(outn)) / 8
let cm_sum = (v(xdut.xfilter.xi2.xcore.vgp) + v(xdut.xfilter.xi2.xcore.vgn) + v(xdut.xfilter.xi3.vgp) + v(xdut.xfilter.xi3.vgn) + v(xdut.xfilter.s4p) + v(xdut.xfilter.s4n)) / 6
echo "cm_in = $&cm_in"
echo "cm_s1 = $&cm_s1"
echo "cm_out = $&cm_out"
echo "cm_sum = $&cm_sum"
destroy all

* op-amp gain in place: output over the differential summing-node voltage
ac dec 20 1k 2meg
let opamp1 = (v(xdut.xfilter.v1p) - v(xdut.xfilter.v1n)) / (v(xdut.xfilter.s1p) - v(xdut.xfilter.s1n))
let opamp2 = (v(xdut.xfilter.v2p) - v(xdut.xfilter.v2n)) / (v(xdut.xfilter.xi2.xcore.vgp) - v(xdut.xfilter.xi2.xcore.vgn))
let opamp3 = (v(xdut.xfilter.v3p) - v(xdut.xfilter.v3n)) / (v(xdut.xfilter.xi3.vgp) - v(xdut.xfilter.xi3.vgn))
let opamp4 = (v(outp) - v(outn)) / (v(xdut.xfilter.s4p) - v(xdut.xfilter.s4n))
let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
write opamps.raw opamp1 opamp2 opamp3 opamp4 response
destroy all

.endc
.end
