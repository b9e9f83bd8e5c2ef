* integ: differential loop margin of the drawn lossless integrator I2, loaded as in the filter
.include $ROOT/spice/integ2_place.spice
.include $ROOT/build/netlist/rmos.spice

Vdd vdd 0 {vdd}

* vcm reference through the filter's 100 kOhm
Vcmref vcmref 0 1.2
Rvcm vcmref vcm 100k

* control from the level shifters, powered up
Vpwr pwr 0 {vdd}
Rpwr pwr pwr_on 1k
Vpwrb pwrb 0 0
Rpwrb pwrb pwr_on_b 1k

* vc1 and vc2 at code 32, tt, from the vcgen bench on the schematic
Vvc1 vc1s 0 2.526
Rvc1 vc1s vc1 1k
Vvc2 vc2s 0 2.202
Rvc2 vc2s vc2 1k

* ibn: one output of the bias cell's mirror, 10/4 NMOS copies of a diode fed 10 uA
Vrefsup refsup 0 {vdd}
Iref refsup nref 10u
XMref nref nref 0 0 sg13_hv_nmos w=10u l=4u ng=2
XMout ibn nref 0 0 sg13_hv_nmos w=10u l=4u ng=2

* The inputs are the outputs of I1 and I3 in the filter, held at vcm. 1 kOhm stands for a
* closed-loop op-amp output near this loop's crossover.
Vin vin 0 1.2
Rpp vin pp 1k
Rpn vin pn 1k
Rmp vin mp 1k
Rmn vin mn 1k

Xdut pp pn mp mn outp outn vcm ibn vc1 vc2 pwr_on pwr_on_b vdd 0 integ2_place

* load: the I1 feedback unit and the I3 input unit, each into a virtual ground
Vhold hold 0 1.2
Xload1 outp outn hold hold vc1 vc2 0 rmos
Xload3 outp outn hold hold vc1 vc2 0 rmos

.control
set num_threads=1
set filetype=binary
op
let cm_error_mv = ((v(xdut.oap) + v(xdut.oan)) / 2 - v(vcm)) * 1000
echo "cm_error_mv = $&cm_error_mv"
destroy all

set lp = xdut.oap
set ln = xdut.oan
set vp = v.xdut.vprobep
set vn = v.xdut.vproben
set ip = i.xdut.iprobep
set in = i.xdut.iproben
set phase = 180
set name = dm
.include $ROOT/benches/loop_inject.ctl
.endc
.end
