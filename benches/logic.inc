* Sequencer in d_cosim (Icarus), with its pins fed and read through bridges with real edges
* The 8 MHz clock and the enable come from sources at vddd through 1 kOhm.
* The clock stops low after its 58th cycle, two after the one that raises ready when en rises at
* 1 us, because each edge costs the whole filter some 40 time steps. A later en leaves ready low,
* and both benches fail. It still runs before en: a clock that starts just before en shifts the
* time steps under settle_us, which moved it by 3.6 ns at tt.
Vclk clk_src 0 pulse(0 {vddd} 62.5n 1n 1n 61.5n 125n 58)
Rclk clk_src clk 1k
Cclk clk 0 50f
Vrst rst_src 0 pwl(0 0 200n 0 201n {vddd})
Rrst rst_src rst_n 1k
Crst rst_n 0 50f
Ren en_src en 1k
Cen en 0 50f

* One threshold for both levels, because an unknown state between two thresholds reaches
* Icarus as x, and 0-x-1 counts as two rising clock edges.
Aread [clk rst_n en] [clk_d rst_n_d en_d] pin_read
.model pin_read adc_bridge(in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p)

Actrl [clk_d rst_n_d en_d] [pwr_on_d fast_charge_d ready_d] null ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bessel_ctrl.vvp"] delay=300p

Adrive [pwr_on_d fast_charge_d ready_d] [pwr_on_logic fast_charge_logic ready] pin_drive
.model pin_drive dac_bridge(out_low=0 out_high={vddd} t_rise=2n t_fall=2n)
Rpwr pwr_on_logic pwr_on 1k
Rfast fast_charge_logic fast_charge 1k
Cready ready 0 20f

