* supply: active power with the tone running, then sleep current after power-down
.param code=32
.include $ROOT/benches/common_core.inc

Vinp srcp 0 dc 1.2 sin(1.2 0.4125 100k)
Vinn srcn 0 dc 1.2 sin(1.2 -0.4125 100k)

* Sequencer as the kit's standard cells, on its own vddd source so its share can be read apart
Vdddl vddd_logic 0 {vddd}
Xctrl clk rst_n en pwr_on fast_charge ready vddd_logic 0 bessel_ctrl

* Clock, reset and enable pins, 1.2 V through 1 kOhm
* The clock runs through the wake, eight cycles after ready and sixteen cycles asleep, and is held
* low elsewhere, where no figure needs it, because each edge costs the whole filter some 40 time
* steps. The sleeping cycles lie wholly inside their window, so it holds as many falling edges as
* rising ones.
Vclk clk_src clk_gap pulse(0 {vddd} 62.5n 1n 1n 61.5n 125n 66)
Vclk_sleep clk_gap 0 pulse(0 {vddd} 40.03125u 1n 1n 61.5n 125n 16)
Rclk clk_src clk 1k
Cclk clk 0 50f
Vrst rst_src 0 {vddd}
Rrst rst_src rst_n 1k
Crst rst_n 0 50f
Ven en_src 0 pwl(0 0 0.5u 0 0.502u {vddd} 20u {vddd} 20.002u 0)
Ren en_src en 1k
Cen en 0 50f

* routes to the level shifters and the ready pin
XCwpwr pwr_on 0 cparasitic c=20f
XCwfast fast_charge 0 cparasitic c=20f
Cready ready 0 20f

* KLU takes a quarter off this long transient and gives the same time steps.
.option klu

.control
set num_threads=1
save v(vdd) v(vddd) i(vdd) i(vddd) i(vdddl) i(vcmref) i(vinp) i(vinn) i(vload) i(vibias)
+ i(vclk_sleep) i(vrst) i(ven) v(en) v(pwr_on) v(fast_charge) v(ready)
+ v(xctrl.sync_0) v(xctrl.awake) v(xctrl.count_0) v(xctrl.count_1) v(xctrl.count_2)
+ v(xctrl.count_3) v(xctrl.count_4) v(xctrl.count_5)
tran 20n 42u 0 20n

meas tran vdd_on find v(vdd) at=15u
meas tran vddd_on find v(vddd) at=15u

* wake and sleep of the sequencer
* A failed measure keeps the value it had, so each starts from -1 and is checked.
let en_edge = -1
let pwr_on_edge = -1
let fast_drop_edge = -1
let ready_edge = -1
let awake_min = -1
let asleep_max = -1
let flops_max = -1
meas tran en_edge when v(en)=0.6 rise=1
meas tran pwr_on_edge when v(pwr_on)=0.6 rise=1
meas tran fast_drop_edge when v(fast_charge)=0.6 fall=1
meas tran ready_edge when v(ready)=0.6 rise=1
meas tran awake_min min v(pwr_on) from=10u to=20u
meas tran asleep_max max v(pwr_on) from=30u to=42u
let flops = v(pwr_on) + v(fast_charge) + v(ready) + v(xctrl.sync_0) + v(xctrl.awake)
let flops = flops + v(xctrl.count_0) + v(xctrl.count_1) + v(xctrl.count_2)
let flops = flops + v(xctrl.count_3) + v(xctrl.count_4) + v(xctrl.count_5)
meas tran flops_max max flops from=30u to=42u
if en_edge < 0 | pwr_on_edge < 0 | fast_drop_edge < 0 | ready_edge < 0 | ready_edge > 7u
  echo "supply: the sequencer missed a wake edge"
  quit 1
end
if awake_min < 0.9 * vddd_on | flops_max < 0 | flops_max > 0.1 * vddd_on
  echo "supply: the sequencer was not awake through the active window or not reset in sleep"
  quit 1
end
let wake_pwr_on_us = (pwr_on_edge - en_edge) * 1e6
let wake_fast_us = (fast_drop_edge - pwr_on_edge) * 1e6
let wake_ready_us = (ready_edge - en_edge) * 1e6
echo "wake_pwr_on_us = $&wake_pwr_on_us"
echo "wake_fast_us = $&wake_fast_us"
echo "wake_ready_us = $&wake_ready_us"

* active, over one period of the tone
* The logic's share is taken over whole clock cycles after ready, before the clock stops.
meas tran idd_on avg i(vdd) from=10u to=20u
meas tran iddd_on avg i(vddd) from=10u to=20u
meas tran ilogic_on avg i(vdddl) from=7.0625u to=8.0625u
let mw = -(idd_on * vdd_on + (iddd_on + ilogic_on) * vddd_on) * 1e3
echo "active_mw = $&mw"

* sleep: supplies and every pin, the outputs' load and the logic inputs among them
* The tone still runs into the pins, so they and the IP's supplies are taken over one whole period
* of it. The logic and its pins are taken over the sixteen clock cycles that follow.
meas tran idd_off avg i(vdd) from=30u to=40u
meas tran iddd_off avg i(vddd) from=30u to=40u
meas tran icm_off avg i(vcmref) from=30u to=40u
meas tran iinp_off avg i(vinp) from=30u to=40u
meas tran iinn_off avg i(vinn) from=30u to=40u
meas tran iload_off avg i(vload) from=30u to=40u
meas tran ibias_off avg i(vibias) from=30u to=40u
meas tran ilogic_off avg i(vdddl) from=40u to=42u
meas tran iclk_off avg i(vclk_sleep) from=40u to=42u
meas tran irst_off avg i(vrst) from=40u to=42u
meas tran ien_off avg i(ven) from=40u to=42u
let vdd_ua = -idd_off * 1e6
let logic_ua = -ilogic_off * 1e6
let vddd_ua = -(iddd_off + ilogic_off) * 1e6
let pins_ua = (abs(icm_off) + abs(iinp_off) + abs(iinn_off) + abs(ibias_off) + abs(iload_off)) * 1e6
let pins_ua = pins_ua + (abs(iclk_off) + abs(irst_off) + abs(ien_off)) * 1e6
let ua = vdd_ua + vddd_ua + pins_ua
let load_ua = abs(iload_off) * 1e6
echo "sleep_vdd_ua = $&vdd_ua"
echo "sleep_vddd_ua = $&vddd_ua"
echo "sleep_logic_ua = $&logic_ua"
echo "sleep_pins_ua = $&pins_ua"
echo "sleep_load_ua = $&load_ua"
echo "sleep_ua = $&ua"
.endc
.end
