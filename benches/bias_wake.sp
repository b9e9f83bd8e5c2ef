* bias_wake: wake of bias, vcm buffer and Vc generator from power-down into ten units of gate load
.param vsupply={vdd}
.param t_on=0.5u
.param t_fc=2u
.param t_edge=5n


* supplies and references
vdd vdd 0 {vsupply}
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
vpon pon 0 pwl(0 0 {t_on} 0 {t_on+t_edge} {vsupply})
vpoff poff 0 pwl(0 {vsupply} {t_on} {vsupply} {t_on+t_edge} 0)
vfc fc 0 pwl(0 0 {t_on} 0 {t_on+t_edge} {vsupply} {t_on+t_fc} {vsupply} {t_on+t_fc+t_edge} 0)
vfcb fcb 0 pwl(0 {vsupply} {t_on} {vsupply} {t_on+t_edge} 0 {t_on+t_fc} 0 {t_on+t_fc+t_edge} {vsupply})
rpon pon pwr_on 1k
rpoff poff pwr_on_b 1k
rfc fc fast_charge 1k
rfcb fcb fast_charge_b 1k

* code 32
vb5 b5 0 {vsupply}
vb5n b5n 0 0
vlow low 0 0
vhigh high 0 {vsupply}

* op-amp bias lines end in PMOS diodes, ibn0 through a meter
vmeter ibn0 ibn0_load 0
xd0 ibn0_load ibn0_load vdd vdd sg13_hv_pmos w=20u l=2u ng=2
xd1 ibn1 ibn1 vdd vdd sg13_hv_pmos w=20u l=2u ng=2
xd2 ibn2 ibn2 vdd vdd sg13_hv_pmos w=20u l=2u ng=2
xd3 ibn3 ibn3 vdd vdd sg13_hv_pmos w=20u l=2u ng=2

xbias ibias pwr_on pwr_on_b fast_charge fast_charge_b ibn0 ibn1 ibn2 ibn3 ibn4 vdd 0 bias
xbuf vcm vcmb vcmb ibn4 pwr_on pwr_on_b vdd 0 vcmbuf
xvg low low low low low b5 high high high high high b5n vcmb fast_charge fast_charge_b pwr_on pwr_on_b
+ vc1 vc2 cgm cgm vdd 0 vcgen

* ten units of gate load, 3.5 pF per line
xcl1 vc1 0 cap_cmim w=48u l=48u m=1
xcl2 vc2 0 cap_cmim w=48u l=48u m=1

.control
set num_threads=1
option rshunt=1e12
option method=gear reltol=1e-4
save vc1 vc2 vmeter#branch vdd#branch
tran 2n 12u 0 5n

let vd = v(vc1) - v(vc2)
meas tran vd_final avg vd from=11u to=12u
meas tran i_final avg vmeter#branch from=11u to=12u
meas tran idd_off avg vdd#branch from=0.2u to=0.45u
let vd_err = abs(vd - vd_final) - 1e-3 * abs(vd_final)
let i_err = abs(vmeter#branch - i_final) - 1e-2 * abs(i_final)
meas tran t_vd_settle when vd_err=0 cross=last
meas tran t_bias_settle when i_err=0 cross=last
let settle_after_on_us = (t_vd_settle - 0.5e-6) * 1e6
let settle_after_fc_us = (t_vd_settle - 2.5e-6) * 1e6
let bias_after_fc_us = (t_bias_settle - 2.5e-6) * 1e6
let idd_off_na = -idd_off * 1e9
echo "vd_final = $&vd_final"
echo "idd_off_na = $&idd_off_na"
echo "t_vd_settle_us = $&settle_after_on_us"
echo "t_vd_after_fc_us = $&settle_after_fc_us"
echo "t_bias_after_fc_us = $&bias_after_fc_us"
.endc
.end
