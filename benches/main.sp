* main: the whole circuit with its sequencer, a 100 kHz tone running through wake-up
* KLU, for speed on the large mux netlist; never in a .noise deck, where it breaks the analysis
.option klu
.param code=32
.include $ROOT/benches/common_core.inc
.include $ROOT/benches/logic.inc

Vinp srcp 0 dc 1.2 ac 0.5 sin(1.2 0.4125 100k)
Vinn srcn 0 dc 1.2 ac 0.5 180 sin(1.2 -0.4125 100k)
Ven en_src 0 pwl(0 0 1u 0 1.002u {vddd})

.control
set num_threads=1
set filetype=binary
save v(inp) v(inn) v(outp) v(outn) v(ready)
tran 5n 18u 0 5n
write main.raw v(inp) v(inn) v(outp) v(outn) v(ready)
.endc
.end
