* model_vcgen_spread: vc1, vc2 and bias line currents of bias, vcm buffer and vcgen instances at every code
.param code=32

* supplies, references and code bits that every instance shares
Vdd vdd 0 {vdd}
Vcmref vcmref 0 1.2
Rvcm vcmref vcm 100k
Vrefsup refsup 0 {vdd}
Vpwr pwr_on 0 {vdd}
Vpwrb pwr_on_b 0 0
Vfast fast_charge 0 0
Vfastb fast_charge_b 0 {vdd}
Vcode vcode 0 {code}
Bb0 b0 0 v={vdd}*(floor(v(vcode)/1+0.5)-2*floor(v(vcode)/2+0.25))
Bb1 b1 0 v={vdd}*(floor(v(vcode)/2+0.25)-2*floor(v(vcode)/4+0.125))
Bb2 b2 0 v={vdd}*(floor(v(vcode)/4+0.125)-2*floor(v(vcode)/8+0.0625))
Bb3 b3 0 v={vdd}*(floor(v(vcode)/8+0.0625)-2*floor(v(vcode)/16+0.03125))
Bb4 b4 0 v={vdd}*(floor(v(vcode)/16+0.03125)-2*floor(v(vcode)/32+0.015625))
Bb5 b5 0 v={vdd}*(floor(v(vcode)/32+0.015625)-2*floor(v(vcode)/64+0.0078125))
Bb0n b0n 0 v={vdd}-v(b0)
Bb1n b1n 0 v={vdd}-v(b1)
Bb2n b2n 0 v={vdd}-v(b2)
Bb3n b3n 0 v={vdd}-v(b3)
Bb4n b4n 0 v={vdd}-v(b4)
Bb5n b5n 0 v={vdd}-v(b5)

* Each instance has its own 10 uA reference, and its op-amp bias lines end in PMOS diodes through
* meters. The instances are written by the yield record, a batch at a time.
.include vcgen_pool.inc

* The operating point of many self-biased cores at once needs gmin stepping, which KLU speeds up
.option klu

.control
set num_threads=1
set filetype=binary
option rshunt=1e12
dc Vcode 0 63 1
write vcgen_pool.raw
.endc
.end
