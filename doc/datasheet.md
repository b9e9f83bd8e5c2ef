# Bessel smoothing filter: datasheet

The filter is a fourth-order Bessel lowpass with 0.75 us of group delay and a 450 kHz corner, for the excitation DAC of a bio-impedance patch. It is a fully differential R-MOSFET-C leapfrog on IHP SG13G2 sg13_hv devices at 3.0 to 3.6 V. A 6-bit trim code, chosen once at test, sets the delay to within 1% at every corner and holds it there over temperature and supply, a wake sequencer brings it from power-down to a settled output in about 3.6 us, and it draws 0.68 uA while asleep at the fast corner, most of it in the sequencer's standard cells.

Every resistor of the ladder is an R-MOSFET unit: two rppd resistors around a quad of triode NMOS devices whose gates sit on vc1 and vc2. vcgen makes vc1 and vc2 from a constant-gm core and a geometric rppd string, so the unit's resistance follows rppd and the trim code, not mobility or threshold. The op-amps take their bias from a copy of the same core, so their bandwidth holds over temperature, and with it the summing-node loading that the units' output conductance makes through it. The trim moves vc1 and vc2 apart by 0.9% of Vc a code.

```
 inp/inn ──[2 units]──► I1 (lossy, C1) ─► v1 ─► I2 (C2) ─► v2 ─► I3 (C3) ─► v3 ─► I4 (lossy, C4) ─► outp/outn
                          ▲   │  (loss unit)      ▲ │          ▲ │          ▲ │  (loss unit)
                          └─v2┘                   v1 v3        v2 v4        v3 v4
 ibias ─► bias (reference line, fast-charge, power-down) ─► vcmbuf
 vcgen's core copy ─► bias (core line, fast-charge, power-down) ─► op-amps
 vcm ───► vcmbuf ─► vcgen (constant-gm core, replica, rppd string, muxes, followers) ─► vc1, vc2 to all units
 clk, rst_n, en ─► bessel_ctrl ─► pwr_on, fast_charge ─► level shifters ─► analog ; ready ◄─
 trim[5:0] ─► level shifters ─► vcgen muxes
```

## Pins

| pin | domain | function | in power-down |
|---|---|---|---|
| inp, inn | analog | DAC output, 1.65 Vpp differential full scale, common mode at vcm. The input is resistive through the band: 29.9 kOhm a side at tt, 32.5 kOhm at slow and 27.2 kOhm at fast | high impedance, the quads are off |
| outp, outn | analog | filtered output, common mode 1.2 V, for 100 kOhm and 10 pF a side | released to the load, no current flows |
| vcm | analog | 1.2 V common-mode reference, shared with the DAC; it drives gates only | high impedance |
| ibias | analog | 10 uA reference current, sunk | opened |
| trim0 to trim5 | vddd | binary trim code, 32 is mid-range | inputs only |
| en | vddd | enable; low is power-down | |
| rst_n | vddd | asynchronous reset of the sequencer, active low | |
| clk | vddd | 8 MHz clock | may keep running |
| ready | vddd | high once the wake count has elapsed | low |
| vdd | supply | 3.0 to 3.6 V | |
| vddd | supply | 1.08 to 1.32 V logic supply | |
| vss | supply | ground | |

The DAC's common mode moves the delay by about 0.08% a millivolt away from vcm, because it shifts the common mode of I1's summing nodes and so the resistance of I1's units. The trim takes out a fixed offset, but with the DAC 50 mV off vcm the delay's flatness below 400 kHz reaches 29.1 ns at tt, 26.8 ns at slow and 30.3 ns at fast (all -50 mV), past the 25 ns of the flatness row (ac bench at dac_cm_offset -0.05 and +0.05, in the sign-off run below). With the DAC 50 mV off vcm the DC gain row still holds, but the flatness row is only shown with the DAC at vcm, and the item is open in signoff/pending until a common-mode hold at I1's inputs is built. The DAC is modelled as a 50 Ohm source a side in every bench. The DC gain row, taken from the DAC's own source, holds for a DAC output impedance of up to 500 Ohm a side with its common mode at vcm, and up to 200 Ohm with its common mode 50 mV away from vcm (ac bench at rdac of 250 and 500 Ohm, all three corners).

## Operation

A rising en opens the sequencer's clock gate and releases its reset through a two-flop synchroniser. The sequencer then raises pwr_on and fast_charge together, drops fast_charge after 16 clocks (2 us at 8 MHz) and raises ready 29 clocks later. During the fast-charge phase the bias mirror and vcgen charge their nodes at a higher current, and the filter is settled within 1% 3.6 to 3.7 us after the enable edge and ready rises another 2.2 to 2.4 us after that. A falling en resets every flop at once and closes the sequencer's clock gate, so while the clock runs on the logic draws its leakage and the gate's own clock load, 0.59 uA at the fast corner (supply bench).

![Wake at tt: the output, en and ready](datasheet_wake.png)

Active power is 5.29 mW at tt (row active_power) and 7.96 mW at fast, where the specification sets no limit (supply bench at fast, in the sign-off run below). The op-amps' current follows vcgen's core, which rises with temperature and is highest with fast devices and low passives.

In power-down every internal node of the analog macro is held at a rail, the op-amps, vcgen and the bias mirror draw no current, and the outputs are released. The power-down current counts every pin: both supplies, vcm, ibias, the inputs and the outputs' load.

## Trim

The trim code is chosen once at test, at 27 C and 3.3 V. The 100 kHz group delay is measured at the code that halves the remaining range, from 0 to 63, until two neighbouring codes are left, and the nearer of those two to 0.748 us is kept. The target sits 0.27% under 0.75 us, because a held code's delay rises by 0 to 0.8% as the part leaves 27 C and 3.3 V (see Drift at a fixed code), and the lower target centres the part in the 1% window. The delay falls as the code rises, by 0.85% to 0.94% a code, so half a step is under 0.5% at every corner. `benches/trim_search.ctl` does the same on the transistors, and `olegd/model.py` does it on the model.

The corners trim at codes 9 (fast) to 59 (slow), and the crossings of process, passives and temperature at codes 9 to 59 (doc/model_records.md), which leaves four codes or more spare at each end. Mismatch moves the code further (see Mismatch below).

## Results

Each row of the specification and of the project is listed below with its limit and its figure at the three corners. tt is tt devices at 3.3 V and 27 C, slow is ss devices with high passives at 3.0 V and -20 C, and fast is ff devices with low passives at 3.6 V and 85 C. Every analog figure comes from the whole sign-off run (`signoff run signoff/bessel.toml`), with I2 simulated from its extracted layout and every other block from its xschem schematic with the kit's junction areas and estimated wire loads. "Other runs" are the mismatch samples and the sweeps of the DAC's common mode. The table is written by `make datasheet-table` from that run's values file, here the whole sign-off run in the clean-clone CI run of commit 0e087b9. The logic's rows (ctrl and flow) have no process corner and stand in the tt column.

<!-- rows: generated by scripts/datasheet_table.py (make datasheet-table); edit the script, not the table -->
| row | limit | tt | slow | fast | other runs | view |
|---|---|---|---|---|---|---|
| dc_gain_dac_cm | -0.2 to 0.2 dB |  |  |  | -0.1039 to 0.1183 over 6 runs | schematic with I2 extracted |
| held_delay_mismatch_low | 0.7425 to 0.7575 us |  |  |  | 0.7444 to 0.7513 over 20 runs | schematic with I2 extracted |
| held_delay_mismatch_high | 0.7425 to 0.7575 us |  |  |  | 0.7477 to 0.7565 over 20 runs | schematic with I2 extracted |
| held_delay_low | 0.7425 to 0.7575 us | 0.7469 | 0.7507 | 0.7482 |  | schematic with I2 extracted |
| held_delay_high | 0.7425 to 0.7575 us | 0.7511 | 0.7537 | 0.7531 |  | schematic with I2 extracted |
| held_delay_crossed_low | 0.7425 to 0.7575 us |  | 0.7488 | 0.7465 |  | schematic with I2 extracted |
| held_delay_crossed_high | 0.7425 to 0.7575 us |  | 0.7526 | 0.7506 |  | schematic with I2 extracted |
| delay_mismatch_corners | 0.7425 to 0.7575 us |  |  |  | 0.7448 to 0.751 over 20 runs | schematic with I2 extracted |
| thd_mismatch_cold | -55 dB at most |  |  |  | -61.8 to -58.89 over 5 runs | schematic with I2 extracted |
| code_sigma_corners | 1.5 codes at most |  |  |  | 0.7364 to 0.8179 over 2 runs | schematic with I2 extracted |
| unit_hd3 (stretch) | -65 dB at most | -61.6 |  |  |  | schematic with I2 extracted |
| vc1_headroom (stretch) | 0.35 V at least | 0.7224 | 0.4152 | 0.9942 |  | schematic with I2 extracted |
| vc2_overdrive (stretch) | 0.05 V at least | 0.07856 | 0.07751 | 0.08174 |  | schematic with I2 extracted |
| fixed_code_drift | 2 % at most | 0.555 | 0.402 | 0.653 |  | schematic with I2 extracted |
| ready_after_settle | 0 us at least | 2.29 | 2.225 | 2.354 |  | schematic with I2 extracted |
| cm_kick | 5 % at most | 0.001243 | 0.001224 | 0.0009229 |  | schematic with I2 extracted |
| cgm_loop_gain | -3 dB at most | -3.934 | -4.11 | -3.744 |  | schematic with I2 extracted |
| vcm_stability | 55 deg at least | 76.18 | 80.8 | 71.91 |  | schematic with I2 extracted |
| cm_error | 10 mV at most | 2.228 | 1.736 | 3.608 |  | schematic with I2 extracted |
| ota_dc_gain | 70 dB at least | 81.01 | 81.64 | 78.97 |  | schematic with I2 extracted |
| ota_gbw | 30 MHz at least | 80.37 | 67.62 | 99.14 |  | schematic with I2 extracted |
| vc_wake | 3 us at most | 2.858 | 2.942 | 2.785 |  | schematic with I2 extracted |
| opamp_cm_mismatch | 5 mV at most |  |  |  | 2.568 to 2.568 over 1 runs | schematic with I2 extracted |
| vc_mismatch | 0.005 at most |  |  |  | 0.004323 to 0.004323 over 1 runs | schematic with I2 extracted |
| vc_mean_mismatch | 0.0015 V at most |  |  |  | 0.0008215 to 0.0008215 over 1 runs | schematic with I2 extracted |
| delay | 0.7425 to 0.7575 us | 0.7469 | 0.7467 | 0.7507 |  | schematic with I2 extracted |
| delay_flatness | 25 ns at most | 6.472 | 5.001 | 10.94 |  | schematic with I2 extracted |
| dc_gain | -0.2 to 0.2 dB | 0.00565 | 0.02139 | -0.02766 |  | schematic with I2 extracted |
| thd | -55 dB at most | -67.26 | -69.34 | -68.08 |  | schematic with I2 extracted |
| wake | 10 us at most | 3.649 | 3.713 | 3.584 |  | schematic with I2 extracted |
| active_power | 6 mW at most | 5.293 |  |  |  | schematic with I2 extracted |
| sleep_current | 2 uA at most |  |  | 0.6827 |  | schematic with I2 extracted |
| main_typical | 0.7425 to 0.7575 us | 0.7459 |  |  |  | schematic with I2 extracted |
| main | 0.7425 to 0.7575 us | 0.7459 | 0.7463 | 0.7491 |  | schematic with I2 extracted |
| dm_stability | 55 deg at least | 98.51 | 101.6 | 95.19 |  | schematic with I2 extracted |
| cm_stability | 45 deg at least | 70.33 | 73.14 | 67.19 |  | schematic with I2 extracted |
| delay_mismatch | 0.7425 to 0.7575 us |  |  |  | 0.7471 to 0.7513 over 10 runs | schematic with I2 extracted |
| dc_gain_mismatch | -0.2 to 0.2 dB |  |  |  | -0.03619 to 0.09923 over 10 runs | schematic with I2 extracted |
| thd_mismatch | -55 dB at most |  |  |  | -66.78 to -61.83 over 5 runs | schematic with I2 extracted |
| model_agreement | 0.5 % at most | 0.0041 | 0.0014 | 0.008 |  | model against the schematic with I2 extracted |
| ctrl_bench | 0 at most | 0 |  |  |  | RTL in Icarus |
| ctrl_reset | 0 at most | 0 |  |  |  | RTL in Icarus |
| flow_setup | 0 ns at least | 98.94 |  |  |  | routed netlist, OpenROAD |
| flow_hold | 0 ns at least | 0.1244 |  |  |  | routed netlist, OpenROAD |
| flow_violations | 0 at most | 0 |  |  |  | routed netlist, OpenROAD |
| thd_goal (stretch) | -65 dB at most | -67.26 | -69.34 | -68.08 |  | schematic with I2 extracted |
| noise (stretch) | 200 uV rms at most | 589.3 |  |  |  | schematic with I2 extracted |
<!-- end of rows -->

![Gain and group delay at the three corners, against the ideal Bessel response](datasheet_ac.png)

The spectrum below is the THD bench's own transient at the corner with the worst THD in that run.

![Output spectrum at the worst THD corner](datasheet_thd.png)

## Drift at a fixed code

A part is trimmed once, so the delay it keeps over temperature and supply matters as much as the trimmed value. The drift bench trims at each corner's process and passives at 27 C and 3.3 V, holds the code and runs at -20 and 85 C, each at 3.0 and 3.6 V. Held there, the delay stays within 0.7469 to 0.7537 us at the three corners and within 0.7444 to 0.7565 us over ten mismatch samples at slow and ten at fast (rows held_delay_low and held_delay_high and their mismatch forms), and it departs from its trimmed value by 0.65% at most (row fixed_code_drift). The crossings of passives against devices are held too: slow devices with low passives trim at code 12 and stay within 0.7488 to 0.7526 us, and fast devices with high passives trim at code 56 and stay within 0.7465 to 0.7506 us (rows held_delay_crossed_low and held_delay_crossed_high, the drift bench with the resistor and capacitor corners swapped). There vcgen's replica feed carries its largest current, 65 uA at 85 C, with the least drain room, 0.22 V at 3.0 V, so the devices on pf are drawn wide enough that it stays saturated. The departure is one-sided. The delay is lowest near 27 C, rises by about 0.35% toward both ends of the temperature range and by another 0.36% from 3.6 to 3.0 V, most of that from the core current's own rise with the supply. The test target of 0.748 us centres this rise in the window.

Two terms set the drift, and each is held at its cause. At a fixed current the op-amps' bandwidth falls by 13.5% from 27 to 85 C, and the units' output conductance turns into summing-node capacitance through it. Biased from vcgen's core, whose current goes as 1/(K Rd^2), the op-amps keep their bandwidth at every process. At a held code the unit's Req falls with temperature, and the 3.5 units of rsil at the end of the core's resistor tilt it back. The model repeats this over the full grid of -20, 27 and 85 C against 3.0, 3.3 and 3.6 V for each process in doc/model_records.md (`make model-records`), where every point lies between -0.17% and +0.62% of the trimmed delay, the largest at ff devices, 85 C and 3.0 V.

## Mismatch

Each mismatch sample is trimmed by the written procedure, so mismatch shows as a spread of the trimmed code rather than of the delay. Over ten fixed-seed samples every sample trims inside the delay row at every corner: codes 33 to 36 and 0.7471 to 0.7513 us at tt, 57 to 60 and 0.7448 to 0.7510 us at slow, and 8 to 10 and 0.7451 to 0.7503 us at fast (ac bench with ten samples, rows delay_mismatch and delay_mismatch_corners). The code that the delay asks for spreads by 0.82 codes at slow and 0.74 at fast, inside the 1.5 codes that keep every sample inside the string at three sigma (row code_sigma_corners).

The spread is split between blocks by a mismatch budget in codes. The op-amps' CMFB holds each op-amp's output common mode to 2.6 mV rms of vcm over ten samples at tt (row opamp_cm_mismatch), and vcgen with its vcm buffer spreads Vc by 0.43% and the mean of vc1 and vc2 by 0.82 mV (rows vc_mismatch and vc_mean_mismatch). The model's yield record draws every block at every corner and crossing and puts the op-amps at 0.70 codes and vcgen at 0.55 codes at their worst corners, with 0.98 codes in all (doc/model_records.md). That record was made before the op-amps took their bias from vcgen's core and has not been made again since.

THD is lowest where the trim runs lowest. At ff devices, low passives, 3.6 V and -20 C the five samples trim at codes 9 and 10 and give -61.8 to -58.9 dB against the -55 dB row, led by the third harmonic (thd bench, row thd_mismatch_cold).

## Noise

Integrated output noise from 1 kHz to 1 MHz is 589 uV rms at tt (noise bench, from .noise of the whole filter), against the 200 uV stretch row. The model estimates 593 uV rms from .noise of one unit and one op-amp, and splits it (model bench, tt):

| source | output noise, 1 kHz to 1 MHz |
|---|---|
| the four op-amps | 453 uV rms |
| the eight units of I1 to I4 other than the inputs | 370 uV rms |
| the two input units | 101 uV rms |

A unit's noise current is 14.9 times the noise power of a plain pair of 100 kOhm rppd resistors (model bench, tt, at 100 kHz), close to its output conductance factor F of 13.5. The op-amps dominate because the same output conductance, about F/Req at every summing node, raises each op-amp's noise gain. Lowering F would cut both parts, at the cost of the unit's linearity and headroom. ngspice has no periodic noise analysis, and nothing in the filter is clocked while it runs, so .noise covers the filter in operation.

## Layout

I2, the lossless integrator with its op-amp, CMFB, two common-centroid quads and C2, is drawn by `layout/integ2.tcl` and signed off on its own by `signoff run signoff/integ2.toml` (the kit's DRC, LVS by Magic and netgen, extraction, its differential loop margin on the extracted netlist at every corner, and the project's own LU.b and wide-metal spacing rules). It measures 213 by 173 um, 36,834 um2. The other integrators are not drawn.

![Layout of I2](integ2_layout.png)

## Control logic

The sequencer (rtl/bessel_ctrl.sv) is verified by a self-checking testbench around a reference model and by a reset test in Icarus (ctrl bench), and taken through the kit's stock OpenROAD flow at 8 MHz with slow and fast Liberty and a 5% derate (flow bench, rows flow_setup, flow_hold and flow_violations in the table). The flow's KLayout DRC also reports the chip-level density rules, which a block of this size cannot meet alone; they are printed by the flow bench and not counted. The supply bench simulates the synthesised sequencer as the kit's standard-cell transistors, so the power-down current includes the logic with the clock running. To keep the run short, the bench runs the clock through the wake, eight cycles after ready and sixteen cycles in power-down, and holds it low elsewhere. It adds the logic's share of active power from whole clock cycles after ready, takes the power-down current of the logic and its pins over the sixteen whole cycles, and that of the other pins and the supplies over one period of the DAC tone, which keeps running.

## Plots

The plots are made by `make plots` (`scripts/plot_datasheet.py`) from the rawfiles of the whole sign-off run, and the layout picture by `scripts/plot_layout.py` from the GDS that `make layout` builds.
