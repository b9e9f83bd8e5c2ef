* search: trim code of the filter, for the benches whose sequencer rules out more than one analysis
* KLU, for speed on the large mux netlist; never in a .noise deck, where it breaks the analysis
.option klu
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
.endc
.end
