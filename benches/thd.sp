* thd: harmonic distortion of the trimmed filter, 100 kHz, 1.65 Vpp differential
* KLU, for speed on the large mux netlist; never in a .noise deck, where it breaks the analysis
.option klu
.param code=32
.include $ROOT/benches/common_core.inc

Vinp srcp 0 dc 1.2 ac 0.5 sin(1.2 0.4125 100k)
Vinn srcn 0 dc 1.2 ac 0.5 180 sin(1.2 -0.4125 100k)
Vpwr pwr_on 0 {vddd}
Vfast fast_charge 0 0

.control
set num_threads=1
set filetype=binary
save v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn) v(xdut.xfilter.v1p) v(xdut.xfilter.v1n) v(xdut.xfilter.v2p) v(xdut.xfilter.v2n) v(xdut.xfilter.v3p) v(xdut.xfilter.v3n)
.include $ROOT/benches/trim_search.ctl
echo "code = $code"

* one period to settle, two measured; the integrator outputs are for the common-mode breakdown
* The start from the operating point has died away within the first period: THD over 10 to 30 us
* and over 30 to 50 us of one run agree to 1e-5 dB at tt and at fast and -20 C. A 20 ns step
* moves THD by 0.002 dB at tt and 0.0001 dB at the worst cold fast sample against 10 ns.
tran 20n 30u 9.9u 20n
write thd.raw v(srcp) v(srcn) v(outp) v(outn) v(xdut.xfilter.v1p) v(xdut.xfilter.v1n) v(xdut.xfilter.v2p) v(xdut.xfilter.v2n) v(xdut.xfilter.v3p) v(xdut.xfilter.v3n)
.endc
.end
