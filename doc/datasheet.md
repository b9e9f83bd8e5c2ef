# Bessel smoothing filter: datasheet

The filter is a fourth-order Bessel lowpass with 0.75 us of group delay and a 450 kHz corner, for the excitation DAC of a bio-impedance patch. It is a fully differential R-MOSFET-C leapfrog on IHP SG13G2 sg13_hv devices at 3.0 to 3.6 V. A 6-bit trim code sets the delay to within 1% at every corner, a wake sequencer brings it from power-down to a settled output in about 3.6 us, and it draws 0.66 uA while asleep at the fast corner, most of it in the sequencer's standard cells.

Every resistor of the ladder is an R-MOSFET unit: two rppd resistors around a quad of triode NMOS devices whose gates sit on vc1 and vc2. vcgen makes vc1 and vc2 from a constant-gm core and a geometric rppd string, so the unit's resistance follows rppd and the trim code, not mobility or threshold. The trim moves vc1 and vc2 apart by 0.9% of Vc a code.

```
 inp/inn ──[2 units]──► I1 (lossy, C1) ─► v1 ─► I2 (C2) ─► v2 ─► I3 (C3) ─► v3 ─► I4 (lossy, C4) ─► outp/outn
                          ▲   │  (loss unit)      ▲ │          ▲ │          ▲ │  (loss unit)
                          └─v2┘                   v1 v3        v2 v4        v3 v4
 ibias ─► bias (mirror, fast-charge, power-down) ─► op-amps, vcmbuf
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

The DAC's common mode moves the delay by about 0.08% a millivolt away from vcm, because it shifts the common mode of I1's summing nodes and so the resistance of I1's units. The trim takes out a fixed offset, but with the DAC 50 mV off vcm the delay's flatness below 400 kHz reaches 30.3 ns at tt and 35.7 ns at fast (both -50 mV), past the 25 ns of the flatness row, and 24.6 ns at slow (+50 mV) (ac bench at dac_cm_offset -0.05 and +0.05, in the sign-off run below). With the DAC 50 mV off vcm the DC gain row still holds, but the flatness row is only shown with the DAC at vcm, and the item is open in signoff/pending until a common-mode hold at I1's inputs is built. The DAC is modelled as a 50 Ohm source a side in every bench. The DC gain row, taken from the DAC's own source, holds for a DAC output impedance of up to 500 Ohm a side with its common mode at vcm, and up to 200 Ohm with its common mode 50 mV away from vcm (ac bench at rdac of 250 and 500 Ohm, all three corners).

## Operation

A rising en opens the sequencer's clock gate and releases its reset through a two-flop synchroniser. The sequencer then raises pwr_on and fast_charge together, drops fast_charge after 16 clocks (2 us at 8 MHz) and raises ready 29 clocks later. During the fast-charge phase the bias mirror and vcgen charge their nodes at a higher current, and the filter is settled within 1% about 3.6 us after the enable edge and ready rises another 2.3 to 2.4 us after that. A falling en resets every flop at once and closes the sequencer's clock gate, so while the clock runs on the logic draws its leakage and the gate's own clock load, 0.59 uA at the fast corner (supply bench).

![Wake at tt: the output, en and ready](datasheet_wake.png)

Active power is 5.28 mW at tt (row active_power) and 6.03 mW at fast, where the specification sets no limit (`signoff sim` of the supply bench at fast).

In power-down every internal node of the analog macro is held at a rail, the op-amps, vcgen and the bias mirror draw no current, and the outputs are released. The power-down current counts every pin: both supplies, vcm, ibias, the inputs and the outputs' load.

## Trim

The trim code is chosen once at test, at 27 C and 3.3 V. The 100 kHz group delay is measured at the code that halves the remaining range, from 0 to 63, until two neighbouring codes are left, and the nearer of those two to 0.75 us is kept. The delay falls as the code rises, by 0.85% to 0.94% a code, so half a step is under 0.5% at every corner. `benches/trim_search.ctl` does the same on the transistors, and `olegd/model.py` does it on the model.

The corners trim at codes 13 (fast) to 57 (slow), and the crossings of process, passives and temperature at codes 10 to 57 (doc/model_records.md), which leaves six codes or more spare at each end. Mismatch moves the code further (see Mismatch below).

## Results

Each row of the specification and of the project is listed below with its limit and its figure at the three corners. tt is tt devices at 3.3 V and 27 C, slow is ss devices with high passives at 3.0 V and -20 C, and fast is ff devices with low passives at 3.6 V and 85 C. Every analog figure comes from the whole sign-off run (`signoff run signoff/bessel.toml`), with I2 simulated from its extracted layout and every other block from its xschem schematic with the kit's junction areas and estimated wire loads. "Other runs" are the mismatch samples at tt and the sweeps of the DAC's common mode. The table is written by `make datasheet-table` from that run's values file, here the run that `.ci/run` made on a clean clone of commit efd54d2. The logic's rows (ctrl and flow) have no process corner and stand in the tt column.

<!-- rows: generated by scripts/datasheet_table.py (make datasheet-table); edit the script, not the table -->
| row | limit | tt | slow | fast | other runs | view |
|---|---|---|---|---|---|---|
| dc_gain_dac_cm | -0.2 to 0.2 dB |  |  |  | -0.1036 to 0.1236 over 6 runs | schematic with I2 extracted |
| delay_mismatch_corners | 0.7425 to 0.7575 us |  |  |  | 0.747 to 0.7518 over 20 runs | schematic with I2 extracted |
| thd_mismatch_cold | -55 dB at most |  |  |  | -62.09 to -60.33 over 5 runs | schematic with I2 extracted |
| code_sigma_corners | 1.5 codes at most |  |  |  | 0.7285 to 0.9678 over 2 runs | schematic with I2 extracted |
| unit_hd3 (stretch) | -65 dB at most | -61.6 |  |  |  | schematic with I2 extracted |
| vc1_headroom (stretch) | 0.35 V at least | 0.7224 | 0.4176 | 0.9901 |  | schematic with I2 extracted |
| vc2_overdrive (stretch) | 0.05 V at least | 0.07839 | 0.0792 | 0.07797 |  | schematic with I2 extracted |
| fixed_code_drift | 2 % at most | 1.09 | 0.315 | 1.845 |  | schematic with I2 extracted |
| ready_after_settle | 0 us at least | 2.312 | 2.284 | 2.388 |  | schematic with I2 extracted |
| cm_kick | 5 % at most | 0.001291 | 0.001165 | 0.001016 |  | schematic with I2 extracted |
| cgm_loop_gain | -3 dB at most | -3.934 | -4.113 | -3.739 |  | schematic with I2 extracted |
| vcm_stability | 55 deg at least | 76.42 | 81.12 | 72.03 |  | schematic with I2 extracted |
| cm_error | 10 mV at most | 2.235 | 2.271 | 2.501 |  | schematic with I2 extracted |
| ota_dc_gain | 70 dB at least | 81.02 | 82.5 | 78.43 |  | schematic with I2 extracted |
| ota_gbw | 30 MHz at least | 80.56 | 81.89 | 77.73 |  | schematic with I2 extracted |
| vc_wake | 3 us at most | 2.835 | 2.926 | 2.75 |  | schematic with I2 extracted |
| opamp_cm_mismatch | 5 mV at most |  |  |  | 3.724 to 3.724 over 1 runs | schematic with I2 extracted |
| vc_mismatch | 0.005 at most |  |  |  | 0.004163 to 0.004163 over 1 runs | schematic with I2 extracted |
| vc_mean_mismatch | 0.0015 V at most |  |  |  | 0.0008858 to 0.0008858 over 1 runs | schematic with I2 extracted |
| delay | 0.7425 to 0.7575 us | 0.7529 | 0.7481 | 0.7487 |  | schematic with I2 extracted |
| delay_flatness | 25 ns at most | 7.197 | 4.855 | 14.88 |  | schematic with I2 extracted |
| dc_gain | -0.2 to 0.2 dB | 0.005109 | 0.0232 | -0.02751 |  | schematic with I2 extracted |
| thd | -55 dB at most | -67.07 | -69.86 | -67.78 |  | schematic with I2 extracted |
| wake | 10 us at most | 3.626 | 3.655 | 3.551 |  | schematic with I2 extracted |
| active_power | 6 mW at most | 5.28 |  |  |  | schematic with I2 extracted |
| sleep_current | 2 uA at most |  |  | 0.6652 |  | schematic with I2 extracted |
| main_typical | 0.7425 to 0.7575 us | 0.7518 |  |  |  | schematic with I2 extracted |
| main | 0.7425 to 0.7575 us | 0.7518 | 0.7478 | 0.7467 |  | schematic with I2 extracted |
| dm_stability | 55 deg at least | 98.63 | 99.62 | 83.92 |  | schematic with I2 extracted |
| cm_stability | 45 deg at least | 70.37 | 77.02 | 62.15 |  | schematic with I2 extracted |
| delay_mismatch | 0.7425 to 0.7575 us |  |  |  | 0.7468 to 0.7527 over 10 runs | schematic with I2 extracted |
| dc_gain_mismatch | -0.2 to 0.2 dB |  |  |  | -0.06625 to 0.1575 over 10 runs | schematic with I2 extracted |
| thd_mismatch | -55 dB at most |  |  |  | -67.52 to -64.45 over 5 runs | schematic with I2 extracted |
| model_agreement | 0.5 % at most | 0.0061 | 0.0042 | 0.0069 |  | model against the schematic with I2 extracted |
| ctrl_bench | 0 at most | 0 |  |  |  | RTL in Icarus |
| ctrl_reset | 0 at most | 0 |  |  |  | RTL in Icarus |
| flow_setup | 0 ns at least | 98.94 |  |  |  | routed netlist, OpenROAD |
| flow_hold | 0 ns at least | 0.1244 |  |  |  | routed netlist, OpenROAD |
| flow_violations | 0 at most | 0 |  |  |  | routed netlist, OpenROAD |
| thd_goal (stretch) | -65 dB at most | -67.07 | -69.86 | -67.78 |  | schematic with I2 extracted |
| noise (stretch) | 200 uV rms at most | 596.8 |  |  |  | schematic with I2 extracted |
<!-- end of rows -->

![Gain and group delay at the three corners, against the ideal Bessel response](datasheet_ac.png)

The spectrum below is the THD bench's own transient at the corner with the worst THD in that run.

![Output spectrum at the worst THD corner](datasheet_thd.png)

## Drift at a fixed code

A part is trimmed once, so the delay it keeps over temperature and supply matters as much as the trimmed value. The drift bench trims at each corner's process at 27 C and 3.3 V, holds the code and runs at -20 and 85 C and at 3.0 and 3.6 V. The worst departure is in the table above (row fixed_code_drift, 2% at most). The model repeats this over the full grid of -20, 27 and 85 C against 3.0, 3.3 and 3.6 V for each process in doc/model_records.md (`make model-records`). There the worst point is ff devices at 85 C and 3.0 V, where temperature and supply pull the same way, with 1.97% (1.20% for tt and 0.41% for ss devices). The op-amps' bandwidth falls as the part warms, and the units' output conductance turns into capacitance through it, so the hot end at ff devices sets the drift.

## Mismatch

Each mismatch sample is trimmed by the written procedure, so mismatch shows as a spread of the trimmed code rather than of the delay. Over ten fixed-seed samples every sample trims inside the delay row at every corner: codes 33 to 36 and 0.7468 to 0.7527 us at tt, 56 to 58 and 0.7473 to 0.7517 us at slow, and 12 to 14 and 0.7470 to 0.7518 us at fast (ac bench with ten samples, rows delay_mismatch and delay_mismatch_corners). The code that the delay asks for spreads by 0.97 codes at slow and 0.73 at fast, inside the 1.5 codes that keep every sample inside the string at three sigma (row code_sigma_corners).

The spread is split between blocks by a mismatch budget in codes. The op-amps' CMFB holds each op-amp's output common mode to 3.7 mV rms of vcm over ten samples at tt (row opamp_cm_mismatch), and vcgen with its vcm buffer spreads Vc by 0.42% and the mean of vc1 and vc2 by 0.89 mV (rows vc_mismatch and vc_mean_mismatch). The model's yield record draws every block at every corner and crossing and puts the op-amps at 0.70 codes and vcgen at 0.55 codes at their worst corners, with 0.98 codes in all (doc/model_records.md).

THD is lowest where the trim runs lowest. At ff devices, low passives, 3.6 V and -20 C the five samples trim at codes 9 to 12 and give -62.1 to -60.3 dB against the -55 dB row, led by the third harmonic (thd bench, row thd_mismatch_cold).

## Noise

Integrated output noise from 1 kHz to 1 MHz is 597 uV rms at tt (noise bench, from .noise of the whole filter), against the 200 uV stretch row. The model estimates 600 uV rms from .noise of one unit and one op-amp, and splits it (model bench, tt):

| source | output noise, 1 kHz to 1 MHz |
|---|---|
| the four op-amps | 460 uV rms |
| the eight units of I1 to I4 other than the inputs | 373 uV rms |
| the two input units | 101 uV rms |

A unit's noise current is 14.9 times the noise power of a plain pair of 100 kOhm rppd resistors (model bench, tt, at 100 kHz), close to its output conductance factor F of 13.5. The op-amps dominate because the same output conductance, about F/Req at every summing node, raises each op-amp's noise gain. Lowering F would cut both parts, at the cost of the unit's linearity and headroom. ngspice has no periodic noise analysis, and nothing in the filter is clocked while it runs, so .noise covers the filter in operation.

## Layout

I2, the lossless integrator with its op-amp, CMFB, two common-centroid quads and C2, is drawn by `layout/integ2.tcl` and signed off on its own by `signoff run signoff/integ2.toml` (the kit's DRC, LVS by Magic and netgen, extraction, its differential loop margin on the extracted netlist at every corner, and the project's own LU.b and wide-metal spacing rules). It measures 213 by 173 um, 36,834 um2. The other integrators are not drawn.

![Layout of I2](integ2_layout.png)

## Control logic

The sequencer (rtl/bessel_ctrl.sv) is verified by a self-checking testbench around a reference model and by a reset test in Icarus (ctrl bench), and taken through the kit's stock OpenROAD flow at 8 MHz with slow and fast Liberty and a 5% derate (flow bench, rows flow_setup, flow_hold and flow_violations in the table). The flow's KLayout DRC also reports the chip-level density rules, which a block of this size cannot meet alone; they are printed by the flow bench and not counted. The supply bench simulates the synthesised sequencer as the kit's standard-cell transistors, so the power-down current includes the logic with the clock running. To keep the run short, the bench runs the clock through the wake, eight cycles after ready and sixteen cycles in power-down, and holds it low elsewhere. It adds the logic's share of active power from whole clock cycles after ready, takes the power-down current of the logic and its pins over the sixteen whole cycles, and that of the other pins and the supplies over one period of the DAC tone, which keeps running.

## Plots

The plots are made by `make plots` (`scripts/plot_datasheet.py`) from the rawfiles of the whole sign-off run, and the layout picture by `scripts/plot_layout.py` from the GDS that `make layout` builds.
