* Core, its references and its output load, as every filter bench drives them
* Sources stand for the DAC (50 Ohm a side), its shared vcm reference (100 kOhm), the 10 uA
* bias reference (10 MOhm, its output stops 0.3 V below vdd) and the 1.2 V logic (1 kOhm a line).
.include $ROOT/spice/integ_lossless.spice
.include $ROOT/spice/integ2_place.spice
.include $ROOT/spice/integ_lossy.spice
.include $ROOT/spice/filter.spice
.include $ROOT/spice/bessel_core.spice

* The mux nodes of vcgen behind open gates are nearly floating, which stalls the operating point
* at slow, powered down or not. A 1 TOhm shunt on every node lets it converge. It adds a few pA a
* node to the supply currents, which only makes the sleep figure larger.
.option rshunt=1e12

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

Vcmref vcmref 0 1.2
Rvcm vcmref vcm 100k
Vrefsup refsup 0 {vdd}
Iref refsup refout 10u
Rref refout 0 10meg
Dref refout refclamp dref
Vrefclamp refclamp 0 {vdd - 0.9}
.model dref d is=1e-14
Vibias refout ibias 0

* DAC output impedance, a side. The DC gain row is judged from the source and the filter's input
* is only 27 to 33 kOhm a side, so the DAC is held to 50 Ohm, which costs under 0.02 dB.
.param rdac=50
Rsp srcp inp {rdac}
Rsn srcn inn {rdac}

Rt0 t0 trim0 1k
Rt1 t1 trim1 1k
Rt2 t2 trim2 1k
Rt3 t3 trim3 1k
Rt4 t4 trim4 1k
Rt5 t5 trim5 1k
Vt0 t0 0 {vddd*(floor(code/1)-2*floor(code/2))}
Vt1 t1 0 {vddd*(floor(code/2)-2*floor(code/4))}
Vt2 t2 0 {vddd*(floor(code/4)-2*floor(code/8))}
Vt3 t3 0 {vddd*(floor(code/8)-2*floor(code/16))}
Vt4 t4 0 {vddd*(floor(code/16)-2*floor(code/32))}
Vt5 t5 0 {vddd*(floor(code/32)-2*floor(code/64))}

Xdut inp inn outp outn vcm ibias pwr_on fast_charge trim0 trim1 trim2 trim3 trim4 trim5 vdd vddd 0 bessel_core

* load: 10 pF and 100 kOhm a side
Vload vload 0 1.2
Rlp outp vload 100k
Rln outn vload 100k
Clp outp 0 10p
Cln outn 0 10p
