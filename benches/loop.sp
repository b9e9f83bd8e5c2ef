* loop: in-place loop gain of the four integrators and the vcm buffer, by double injection
.include $ROOT/benches/common_core.inc
.include $ROOT/benches/loop_circuit.inc

* olegd.loopbench runs this deck with a .nodeset on most nodes, taken from loop_nodes.sp's operating
* point at the same corner and code. Without them each ac solves its operating point from scratch:
* the first Newton step meets a singular matrix at a node between vcgen's series core devices, and
* gmin stepping then takes about 1000 iterations.

.control
set num_threads=1
set filetype=binary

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
