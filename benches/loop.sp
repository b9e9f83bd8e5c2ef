* loop: in-place loop gain of the four integrators and the vcm buffer, by double injection
.param code=32
.include $ROOT/benches/common_core.inc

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

.control
set num_threads=1
set filetype=binary

* operating point: output common mode of each integrator against vcm
op
write loop_op.raw v(vcm) v(xdut.xfilter.xi1.oap) v(xdut.xfilter.xi1.oan) v(xdut.xfilter.xi2.oap) v(xdut.xfilter.xi2.oan) v(xdut.xfilter.xi3.oap) v(xdut.xfilter.xi3.oan) v(xdut.xfilter.xi4.oap) v(xdut.xfilter.xi4.oan)
destroy all

foreach stage 1 2 3 4
  set lp = xdut.xfilter.xi{$stage}.oap
  set ln = xdut.xfilter.xi{$stage}.oan

  * differential, at the integrator's own probe
  set vp = v.xdut.xfilter.xi{$stage}.vprobep
  set vn = v.xdut.xfilter.xi{$stage}.vproben
  set ip = i.xdut.xfilter.xi{$stage}.iprobep
  set in = i.xdut.xfilter.xi{$stage}.iproben
  set phase = 180
  set name = dm{$stage}
  .include $ROOT/benches/loop_inject.ctl

  * common mode, across the CMFB sense resistors
  set vp = vcm{$stage}p
  set vn = vcm{$stage}n
  set ip = icm{$stage}p
  set in = icm{$stage}n
  set phase = 0
  set name = cm{$stage}
  .include $ROOT/benches/loop_inject.ctl
end

* vcm buffer, single ended
set vs = v.xdut.vprobe
set is = i.xdut.iprobe
set lv = xdut.vcmbo
set name = vcm
.include $ROOT/benches/loop_single.ctl

* vcgen's constant-gm core, single ended
set vs = v.xdut.vcgm
set is = i.xdut.icgm
set lv = xdut.cgm_d
set name = cgm
.include $ROOT/benches/loop_single.ctl

* closed-loop common-mode kicks
tran 2n 9u 0 2n
let cm1 = (v(xdut.xfilter.xi1.oap) + v(xdut.xfilter.xi1.oan)) / 2
let cm2 = (v(xdut.xfilter.xi2.oap) + v(xdut.xfilter.xi2.oan)) / 2
let cm3 = (v(xdut.xfilter.xi3.oap) + v(xdut.xfilter.xi3.oan)) / 2
let cm4 = (v(xdut.xfilter.xi4.oap) + v(xdut.xfilter.xi4.oan)) / 2
write loop_kick.raw cm1 cm2 cm3 cm4
.endc
.end
