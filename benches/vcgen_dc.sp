* vcgen: Vc generator, bias and vcm buffer at DC, one R-MOSFET unit on vc1 and vc2
.param vsupply={vdd}


* supplies and references
vdd vdd 0 {vsupply}
vcm vcm_src 0 1.2
rcm vcm_src vcm 100
vquad quad 0 1.2

* reference current with 100 MOhm of output resistance and a clamp for power-down
iref vdd ibx 10u
rref ibx vdd 100Meg
dref ibx vdd dclamp
.model dclamp d is=1e-15
rsrc ibx ibias 1k

* control, all on
vpon pwr_on 0 {vsupply}
vpoff pwr_on_b 0 0
vfc fast_charge 0 0
vfcb fast_charge_b 0 {vsupply}

* trim code bits through 1 kOhm
vb0 c0 0 0
vb1 c1 0 0
vb2 c2 0 0
vb3 c3 0 0
vb4 c4 0 0
vb5 c5 0 0
vb0n c0n 0 {vsupply}
vb1n c1n 0 {vsupply}
vb2n c2n 0 {vsupply}
vb3n c3n 0 {vsupply}
vb4n c4n 0 {vsupply}
vb5n c5n 0 {vsupply}
rb0 c0 b0 1k
rb1 c1 b1 1k
rb2 c2 b2 1k
rb3 c3 b3 1k
rb4 c4 b4 1k
rb5 c5 b5 1k
rb0n c0n b0n 1k
rb1n c1n b1n 1k
rb2n c2n b2n 1k
rb3n c3n b3n 1k
rb4n c4n b4n 1k
rb5n c5n b5n 1k

* the four op-amp bias lines end in PMOS diodes on their own supply, kept out of supply_ua
vload vload 0 {vsupply}
xd0 ibn0 ibn0 vload vload sg13_hv_pmos w=20u l=2u ng=2
xd1 ibn1 ibn1 vload vload sg13_hv_pmos w=20u l=2u ng=2
xd2 ibn2 ibn2 vload vload sg13_hv_pmos w=20u l=2u ng=2
xd3 ibn3 ibn3 vload vload sg13_hv_pmos w=20u l=2u ng=2

xbias ibias icore pwr_on pwr_on_b fast_charge fast_charge_b ibn0 ibn1 ibn2 ibn3 ibn4 vdd 0 bias
xbuf vcm vcmb vcmb ibn4 pwr_on pwr_on_b vdd 0 vcmbuf
xvg b0 b1 b2 b3 b4 b5 b0n b1n b2n b3n b4n b5n vcmb fast_charge fast_charge_b pwr_on pwr_on_b
+ vc1 vc2 cgm cgm icore vdd 0 vcgen
xunit quad quad quad quad vc1 vc2 0 rmos

.control
set num_threads=1
* The mux nodes behind open gates are nearly floating, so a 1 TOhm shunt is put on every
* node to keep op out of gmin stepping. It adds about 3 nA to supply_ua.
option rshunt=1e12

* The blocks are linear and nothing can latch, so op is used. Vt is the model's vth of the
* replica's bottom unit (xvg.xm144) at its own operating point, source at vcmb and bulk at vss. PSP's vth
* reads about 0.87 V at tt, below the 0.96 V often quoted for this bias, so ov2_min_quad
* repeats the figure with quad M3, which sits in triode.
op
let vc_code0 = v(vc1) - v(vc2)
echo "vc1_code0 = $&v(vc1)"
echo "vc2_code0 = $&v(vc2)"
echo "vc_code0 = $&vc_code0"
let vhigh = v(vdd)
set vhi = "$&vhigh"

alter vb5 dc = $vhi
alter vb5n dc = 0
op
let vc_code32 = v(vc1) - v(vc2)
let vt_code32 = @n.xvg.xm144.nsg13_hv_nmos[vth]
let ov_mid = (v(vc1) + v(vc2)) / 2 - 1.2 - vt_code32
echo "vc1_code32 = $&v(vc1)"
echo "vc2_code32 = $&v(vc2)"
echo "vc_code32 = $&vc_code32"
echo "ov_mid = $&ov_mid"

* code 34, within a code of where the filter trims at tt
alter vb1 dc = $vhi
alter vb1n dc = 0
op
let vc_trim = v(vc1) - v(vc2)
let vc_mean_trim = (v(vc1) + v(vc2)) / 2
echo "vc_trim = $&vc_trim"
echo "vc_mean_trim = $&vc_mean_trim"

alter vb0 dc = $vhi
alter vb2 dc = $vhi
alter vb3 dc = $vhi
alter vb4 dc = $vhi
alter vb0n dc = 0
alter vb2n dc = 0
alter vb3n dc = 0
alter vb4n dc = 0
op
let vc_code63 = v(vc1) - v(vc2)
let vdd_minus_vc1 = v(vdd) - v(vc1)
let vt_replica = @n.xvg.xm144.nsg13_hv_nmos[vth]
let ov2_min = v(vc2) - 1.2 - vt_replica
let vt_quad = @n.xunit.xm3.nsg13_hv_nmos[vth]
let ov2_min_quad = v(vc2) - 1.2 - vt_quad
let supply_ua = -i(vdd) * 1e6
let replica_ua = @n.xvg.xm144.nsg13_hv_nmos[ids] * 1e6
let vcmb_error_mv = (v(vcmb) - v(vcm)) * 1e3
echo "vc1_code63 = $&v(vc1)"
echo "vc2_code63 = $&v(vc2)"
echo "vc_code63 = $&vc_code63"
echo "vdd_minus_vc1 = $&vdd_minus_vc1"
echo "vt_replica = $&vt_replica"
echo "ov2_min = $&ov2_min"
echo "vt_quad = $&vt_quad"
echo "ov2_min_quad = $&ov2_min_quad"
echo "supply_ua = $&supply_ua"
echo "replica_ua = $&replica_ua"
echo "vcmb_error_mv = $&vcmb_error_mv"
.endc
.end
