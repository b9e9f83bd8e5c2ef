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

* the search's record, for the unclipped code: delays at the code and both neighbours, each
* evaluated here only where the search did not
let below = max(0, $code - 1)
let above = min(63, $code + 1)
set below = "$&below"
set above = "$&above"
foreach at $code $below $above
  if searched[$at] = 0
    .include $ROOT/benches/set_code.ctl
    .include $ROOT/benches/delay100.ctl
    let searched[$at] = $delay100
  end
end
let us = searched[$code] * 1e6
echo "code = $code" > trim.txt
echo "delay_code_us = $&us" >> trim.txt
let us = searched[$below] * 1e6
echo "delay_below_us = $&us"
echo "delay_below_us = $&us" >> trim.txt
let us = searched[$above] * 1e6
echo "delay_above_us = $&us"
echo "delay_above_us = $&us" >> trim.txt

* full sweep at the chosen code, for the measurement module
set at = $code
.include $ROOT/benches/set_code.ctl
ac dec 40 10 2meg
write ac.raw v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn)
.endc
.end
