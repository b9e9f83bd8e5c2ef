* noise: output noise of the trimmed filter, integrated from 1 kHz to 1 MHz
.param code=32
.include $ROOT/benches/common_core.inc

Vinp srcp 0 dc 1.2 ac 0.5
Vinn srcn 0 dc 1.2 ac 0.5 180
Vpwr pwr_on 0 {vddd}
Vfast fast_charge 0 0

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
.include $ROOT/benches/trim_search.ctl
echo "code = $code"

* A noise analysis straight after the search's alter stopped on an unconverged operating point with
* no data saved, so the netlist is rebuilt at the code first.
alterparam code = $code
reset

noise v(outp,outn) Vinp dec 20 1k 1meg
setplot noise2
let uv = onoise_total * 1e6
echo "out_uvrms = $&uv"
.endc
.end
