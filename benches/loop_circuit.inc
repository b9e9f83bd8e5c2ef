* loop: code, sources, injection probes and common-mode kicks that every loop deck shares
.param code=32

Vinp srcp 0 dc 1.2
Vinn srcn 0 dc 1.2
Vpwr pwr_on 0 {vddd}
Vfast fast_charge 0 0

* Common-mode breaks: the op-amp's CMFB senses each output through a small rppd, and a source
* across it injects as one in series would, with no DC across it. I2 is the extracted drawn cell,
* whose flat netlist names the sense node xota_senp.
Vcm1p xdut.xfilter.xi1.oap xdut.xfilter.xi1.xota.senp dc 0 ac 0
Vcm1n xdut.xfilter.xi1.oan xdut.xfilter.xi1.xota.senn dc 0 ac 0
Icm1p 0 xdut.xfilter.xi1.xota.senp dc 0 ac 0
Icm1n 0 xdut.xfilter.xi1.xota.senn dc 0 ac 0
Vcm2p xdut.xfilter.xi2.oap xdut.xfilter.xi2.xcore.xota_senp dc 0 ac 0
Vcm2n xdut.xfilter.xi2.oan xdut.xfilter.xi2.xcore.xota_senn dc 0 ac 0
Icm2p 0 xdut.xfilter.xi2.xcore.xota_senp dc 0 ac 0
Icm2n 0 xdut.xfilter.xi2.xcore.xota_senn dc 0 ac 0
Vcm3p xdut.xfilter.xi3.oap xdut.xfilter.xi3.xota.senp dc 0 ac 0
Vcm3n xdut.xfilter.xi3.oan xdut.xfilter.xi3.xota.senn dc 0 ac 0
Icm3p 0 xdut.xfilter.xi3.xota.senp dc 0 ac 0
Icm3n 0 xdut.xfilter.xi3.xota.senn dc 0 ac 0
Vcm4p xdut.xfilter.xi4.oap xdut.xfilter.xi4.xota.senp dc 0 ac 0
Vcm4n xdut.xfilter.xi4.oan xdut.xfilter.xi4.xota.senn dc 0 ac 0
Icm4p 0 xdut.xfilter.xi4.xota.senp dc 0 ac 0
Icm4n 0 xdut.xfilter.xi4.xota.senn dc 0 ac 0

* Common-mode kicks for the closed-loop check: 2 uA into both outputs of one stage for 0.5 us,
* stage k starting at 2k - 1 us
Ikick1p 0 xdut.xfilter.xi1.oap pulse(0 2u 1u 1n 1n 0.5u 100u)
Ikick1n 0 xdut.xfilter.xi1.oan pulse(0 2u 1u 1n 1n 0.5u 100u)
Ikick2p 0 xdut.xfilter.xi2.oap pulse(0 2u 3u 1n 1n 0.5u 100u)
Ikick2n 0 xdut.xfilter.xi2.oan pulse(0 2u 3u 1n 1n 0.5u 100u)
Ikick3p 0 xdut.xfilter.xi3.oap pulse(0 2u 5u 1n 1n 0.5u 100u)
Ikick3n 0 xdut.xfilter.xi3.oan pulse(0 2u 5u 1n 1n 0.5u 100u)
Ikick4p 0 xdut.xfilter.xi4.oap pulse(0 2u 7u 1n 1n 0.5u 100u)
Ikick4n 0 xdut.xfilter.xi4.oan pulse(0 2u 7u 1n 1n 0.5u 100u)
