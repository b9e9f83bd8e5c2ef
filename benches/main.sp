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
* ready rises at 6.94 us, and the delay is judged at the tone's first crossings after it, at 10
* and 15 us, and at the output's 0.75 us later. A 10 or 20 ns step moves delay_us by 7 or 37 ps.
tran 5n 16u 0 5n
write main.raw v(inp) v(inn) v(outp) v(outn) v(ready)
.endc
.end
