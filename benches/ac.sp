* ac: group delay, flatness and DC gain of the trimmed filter
* KLU, for speed on the large mux netlist; never in a .noise deck, where it breaks the analysis
.option klu
.param code=32
.param dac_cm_offset=0
.include $ROOT/benches/common_core.inc

* DAC common mode, shifted from vcm by a row's own sweep
Vinp srcp 0 dc {1.2 + dac_cm_offset} ac 0.5
Vinn srcn 0 dc {1.2 + dac_cm_offset} ac 0.5 180
Vpwr pwr_on 0 {vddd}
Vfast fast_charge 0 0

.control
set num_threads=1
set filetype=binary
save v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn)
.include $ROOT/benches/trim_search.ctl
echo "code = $code"

* the search's record, for the unclipped code: delays at the code and both neighbours
.include $ROOT/benches/delay100.ctl
let us = $delay100 * 1e6
echo "code = $code" > trim.txt
echo "delay_code_us = $&us" >> trim.txt

* delay at both neighbouring codes
let neighbour = max(0, $code - 1)
set neighbour = "$&neighbour"
alterparam code = $neighbour
.include $ROOT/benches/delay100.ctl
let us = $delay100 * 1e6
echo "delay_below_us = $&us"
echo "delay_below_us = $&us" >> trim.txt
let neighbour = min(63, $code + 1)
set neighbour = "$&neighbour"
alterparam code = $neighbour
.include $ROOT/benches/delay100.ctl
let us = $delay100 * 1e6
echo "delay_above_us = $&us"
echo "delay_above_us = $&us" >> trim.txt

* full sweep at the chosen code, for the measurement module
alterparam code = $code
reset
ac dec 40 10 2meg
write ac.raw v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn)
.endc
.end
