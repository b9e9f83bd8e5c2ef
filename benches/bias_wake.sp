* bias_wake: wake of bias, vcm buffer and Vc generator from power-down into ten units of gate load
.param vsupply={vdd}
.param t_on=0.5u
.param t_fc=2u
.param t_edge=5n


* supplies and references
vdd vdd 0 pwl(0 {vsupply} 1 {vsupply})
vcm vcm_src 0 1.2
rcm vcm_src vcm 100

* reference current with 100 MOhm of output resistance and a clamp for power-down
iref vdd ibx 10u
rref ibx vdd 100Meg
dref ibx vdd dclamp
.model dclamp d is=1e-15
rsrc ibx ibias 1k
cpin ibias 0 0.5p

* control: pwr_on and fast_charge rise together, fast_charge drops 2 us later
* The logic levels are fractions of vdd, so that the supply ramp below can alter vdd alone.
vponl ponl 0 pwl(0 0 {t_on} 0 {t_on+t_edge} 1)
vfcl fcl 0 pwl(0 0 {t_on} 0 {t_on+t_edge} 1 {t_on+t_fc} 1 {t_on+t_fc+t_edge} 0)
bpon pon 0 v = v(ponl) * v(vdd)
bpoff poff 0 v = (1 - v(ponl)) * v(vdd)
bfc fc 0 v = v(fcl) * v(vdd)
bfcb fcb 0 v = (1 - v(fcl)) * v(vdd)
rpon pon pwr_on 1k
rpoff poff pwr_on_b 1k
rfc fc fast_charge 1k
rfcb fcb fast_charge_b 1k

* code 32
bb5 b5 0 v = v(vdd)
vb5n b5n 0 0
vlow low 0 0
bhigh high 0 v = v(vdd)

* op-amp bias lines end in PMOS diodes, ibn0 through a meter
vmeter ibn0 ibn0_load 0
xd0 ibn0_load ibn0_load vdd vdd sg13_hv_pmos w=20u l=2u ng=2
xd1 ibn1 ibn1 vdd vdd sg13_hv_pmos w=20u l=2u ng=2
xd2 ibn2 ibn2 vdd vdd sg13_hv_pmos w=20u l=2u ng=2
xd3 ibn3 ibn3 vdd vdd sg13_hv_pmos w=20u l=2u ng=2

xbias ibias icore pwr_on pwr_on_b fast_charge fast_charge_b ibn0 ibn1 ibn2 ibn3 ibn4 vdd 0 bias
xbuf vcm vcmb vcmb ibn4 pwr_on pwr_on_b vdd 0 vcmbuf
xvg low low low low low b5 high high high high high b5n vcmb fast_charge fast_charge_b pwr_on pwr_on_b
+ vc1 vc2 cgm cgm icore vdd 0 vcgen

* ten units of gate load, 3.5 pF per line
xcl1 vc1 0 cap_cmim w=48u l=48u m=1
xcl2 vc2 0 cap_cmim w=48u l=48u m=1

.control
set num_threads=1
option rshunt=1e12
option method=gear reltol=1e-4
save vc1 vc2 vdd vmeter#branch vdd#branch
tran 2n 12u 0 5n

let vd = v(vc1) - v(vc2)
meas tran vd_final avg vd from=11u to=12u
meas tran i_final avg vmeter#branch from=11u to=12u
meas tran idd_off avg vdd#branch from=0.2u to=0.45u
let vd_err = abs(vd - vd_final) - 1e-3 * abs(vd_final)
let i_err = abs(vmeter#branch - i_final) - 1e-2 * abs(i_final)
meas tran t_vd_settle when vd_err=0 cross=last
meas tran t_bias_settle when i_err=0 cross=last
meas tran vd_release find vd at=2.5u
let release_err_pct = (vd_release / vd_final - 1) * 100
let settle_after_on_us = (t_vd_settle - 0.5e-6) * 1e6
let settle_after_fc_us = (t_vd_settle - 2.5e-6) * 1e6
let bias_after_fc_us = (t_bias_settle - 2.5e-6) * 1e6
let idd_off_na = -idd_off * 1e9
echo "vd_final = $&vd_final"
echo "idd_off_na = $&idd_off_na"
echo "t_vd_settle_us = $&settle_after_on_us"
echo "t_vd_after_fc_us = $&settle_after_fc_us"
echo "t_bias_after_fc_us = $&bias_after_fc_us"
echo "release_err_pct = $&release_err_pct"

* supply ramp
* vdd rises from 0 over 100 us with pwr_on tied high. The logic's 2 us of fast_charge after pwr_on
* end while vdd is still under 0.1 V, so fast_charge is held low and the core starts on its own.
* A negative ramp_settle_us means that vc1 - vc2 was settled before vdd stopped rising.
let vs = v(vdd)[0]
alter @vdd[pwl] = [ 0 0 100e-6 $&vs 1 $&vs ]
alter @vponl[pwl] = [ 0 1 1 1 ]
alter @vfcl[pwl] = [ 0 0 1 0 ]
save vc1 vc2
tran 100n 115u 0 100n
let vr = v(vc1) - v(vc2)
meas tran vr_final avg vr from=113u to=115u
let vr_err = abs(vr - vr_final) - 1e-3 * abs(vr_final)
meas tran t_ramp_settle when vr_err=0 cross=last
let ramp_settle_us = (t_ramp_settle - 100e-6) * 1e6
echo "ramp_settle_us = $&ramp_settle_us"
.endc
.end
