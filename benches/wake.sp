* wake: enable edge to a settled output, constant differential input, sequencer in d_cosim
* KLU, for speed on the large mux netlist; never in a .noise deck, where it breaks the analysis
.option klu
.param code=32
.include $ROOT/benches/common_core.inc
.include $ROOT/benches/logic.inc

Vinp srcp 0 dc 1.4 ac 0.5
Vinn srcn 0 dc 1.0 ac 0.5 180
Ven en_src 0 pwl(0 0 1u 0 1.002u {vddd})

.control
set num_threads=1
set filetype=binary
save v(en) v(outp) v(outn) v(ready)
* The final value is the mean of the last 1 us, so the run ends 1.1 us after the 10 us that the
* row allows from en: a settling up to the limit still has that window after it. The 5 ns step
* is the resolution of settle_us.
tran 5n 12.1u 0 5n
write wake.raw v(en) v(outp) v(outn) v(ready)
.endc
.end
