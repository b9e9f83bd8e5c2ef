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

* every delay the search evaluated, for the benches that need the delay at a code it tried
let at = 0
while at < 64
  if searched[at] > 0
    let us = searched[at] * 1e6
    echo "searched $&at $&us"
  end
  let at = at + 1
end
.endc
.end
