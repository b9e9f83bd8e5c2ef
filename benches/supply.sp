* supply: active power with the tone running, then sleep current after power-down
.param code=32
.include $ROOT/benches/common_core.inc

Vinp srcp 0 dc 1.2 sin(1.2 0.4125 100k)
Vinn srcn 0 dc 1.2 sin(1.2 -0.4125 100k)
Vpwr pwr_src 0 pwl(0 {vddd} 30u {vddd} 30.002u 0)
Rpwr pwr_src pwr_on 1k
Vfast fast_charge 0 0

.control
set num_threads=1
save v(vdd) v(vddd) i(vdd) i(vddd) i(vcmref) i(vinp) i(vinn) i(vload) i(vibias)
tran 20n 60u 0 20n

* active, tone running
meas tran idd_on avg i(vdd) from=10u to=30u
meas tran iddd_on avg i(vddd) from=10u to=30u
meas tran vdd_on find v(vdd) at=20u
meas tran vddd_on find v(vddd) at=20u
let mw = -(idd_on * vdd_on + iddd_on * vddd_on) * 1e3
echo "active_mw = $&mw"

* sleep: supplies and every pin, the outputs' load among them
meas tran idd_off avg i(vdd) from=50u to=60u
meas tran iddd_off avg i(vddd) from=50u to=60u
meas tran icm_off avg i(vcmref) from=50u to=60u
meas tran iinp_off avg i(vinp) from=50u to=60u
meas tran iinn_off avg i(vinn) from=50u to=60u
meas tran iload_off avg i(vload) from=50u to=60u
meas tran ibias_off avg i(vibias) from=50u to=60u
let vdd_ua = -idd_off * 1e6
let vddd_ua = -iddd_off * 1e6
let pins_ua = (abs(icm_off) + abs(iinp_off) + abs(iinn_off) + abs(ibias_off) + abs(iload_off)) * 1e6
let ua = vdd_ua + vddd_ua + pins_ua
let load_ua = abs(iload_off) * 1e6
echo "sleep_vdd_ua = $&vdd_ua"
echo "sleep_vddd_ua = $&vddd_ua"
echo "sleep_pins_ua = $&pins_ua"
echo "sleep_load_ua = $&load_ua"
echo "sleep_ua = $&ua"
.endc
.end
