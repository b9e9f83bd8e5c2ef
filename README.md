# olegd: Bessel smoothing filter on IHP SG13G2

olegd is a fourth-order Bessel lowpass filter at transistor level, with 0.75 us of group delay and a 450 kHz corner, built from sg13_hv devices on IHP SG13G2 at 3.0 to 3.6 V. It smooths the excitation DAC of a bio-impedance patch that measures in bursts, so it wakes in a few microseconds, holds its delay within 1% after a 6-bit trim and draws almost nothing while asleep.

The filter is a fully differential R-MOSFET-C leapfrog of the doubly terminated ladder. Every resistor is a unit of two rppd resistors and a Czarnul quad of triode NMOS devices, tuned by the gate voltages vc1 and vc2. The trim code moves vc1 and vc2 in opposite directions about a sum that a replica of a quad device holds, so each unit follows 1/Vc over the whole code range. vcgen runs from its own constant-gm core, built from a quad-type device and the string's rppd units, so the replica's overdrive and Vc both scale with 1/(K R) and the unit's resistance follows rppd alone, not mobility or threshold. The op-amps take their bias from a copy of the same core, so their bandwidth, and with it the loading that the units' output conductance puts on each summing node, holds over temperature. A part trimmed once at 27 C and 3.3 V then holds its delay within 1% over -20 to 85 C and 3.0 to 3.6 V. A wake sequencer in SystemVerilog powers the analog up, runs a fast-charge phase and raises ready.

```
 inp/inn ──[2 units]──► I1 (lossy, C1) ─► v1 ─► I2 (C2) ─► v2 ─► I3 (C3) ─► v3 ─► I4 (lossy, C4) ─► outp/outn
                          ▲   │  (loss unit)      ▲ │          ▲ │          ▲ │  (loss unit)
                          └─v2┘                   v1 v3        v2 v4        v3 v4
 ibias ─► bias (two mirror lines, fast-charge, power-down) ─► ibn lines: the reference to vcmbuf, the core's copy to the op-amps
 vcm ───► vcmbuf ─► vcmb ─► vcgen (constant-gm core, replica, rppd string, two tree muxes, PMOS followers) ─► vc1, vc2 to all units
                            vcgen's core copy (icore) ─► bias
 vcm ───► CMFB references of the four op-amps
 clk, rst_n, en ─► bessel_ctrl ─► pwr_on, fast_charge ─► level shifters ─► analog ; ready ◄─
 trim[5:0] ─► level shifters ─► vcgen muxes
```

| block | source | role |
|---|---|---|
| `ota` | xschem/ota.sch | two-stage Miller op-amp, PMOS input pair, differential-difference CMFB to vcm, 310 uA |
| `rmos` | xschem/rmos.sch | one R-MOSFET unit, 2 rppd of 106 um and a quad of 13.5/3.75 um devices |
| `rmos_in` | xschem/rmos_in.sch | the input unit, Rp of 105.2 um, slightly stronger to take back the DC gain lost to the op-amps' finite gain |
| `vcgen` | xschem/vcgen.sch, string, core resistor and muxes typed out by scripts/gen_vcgen.py | constant-gm core with its resistor ending in rsil, replica, geometric rppd string (0.9% of Vc a code), two 64-way muxes, two PMOS followers, a copy of the core's current for the op-amps |
| `vcmbuf` | xschem/vcmbuf.sch | buffered copy of vcm that sinks the replica's current |
| `bias` | xschem/bias.sch | two mirror lines, of the 10 uA reference for vcmbuf and of vcgen's core copy for the op-amps, each with a fast-charge switch and power-down |
| `lvlshift` | xschem/lvlshift.sch | 1.2 V to vdd level shifter, static |
| `integ2` | spice/integ2.spice, drawn by layout/integ2.tcl | I2 as drawn: op-amp with CMFB, two units with common-centroid quads, C2 |
| `integ_lossy`, `integ_lossless`, `integ2_place`, `filter`, `bessel_core` | spice/ | integrators, the drawn I2 with its loop probe, the leapfrog and the analog macro |
| `bessel_ctrl` | rtl/bessel_ctrl.sv | wake sequencer on vddd |

## Pins

| pin | direction | function | in power-down |
|---|---|---|---|
| inp, inn | in | DAC output, common mode at vcm. Each side sees 29.9 kOhm, resistive through the band, at tt (32.5 kOhm at slow, 27.2 kOhm at fast). The DC gain row, judged from the DAC's own source, holds for a DAC of up to 500 Ohm a side at vcm, and up to 200 Ohm with its common mode 50 mV off vcm (ac bench at rdac 250 and 500 Ohm, tt, slow and fast). The benches use 50 Ohm. The delay moves by about 0.08% a millivolt of DAC common mode away from vcm, and 50 mV below vcm takes the flatness to 29.1 ns at tt, 26.8 ns at slow and 30.3 ns at fast, past the 25 ns row (open in `signoff/pending`) | high impedance (quads off) |
| outp, outn | out | filtered output, common mode at vcm, for 100 kOhm and 10 pF a side | released to the load |
| vcm | in | 1.2 V common-mode reference, drives gates only | high impedance |
| ibias | in | 10 uA reference current into the bias mirror | opened |
| trim0 to trim5 | in, vddd | 6-bit delay trim, one code moves the delay by 0.85% to 0.94% | inputs only |
| en, clk, rst_n | in, vddd | wake sequencer: enable, clock and reset | en low is power-down |
| ready | out, vddd | output settled after wake | low |
| vdd, vddd, vss | supply | 3.0 to 3.6 V analog, 1.2 V logic, ground | |

The trim code is chosen at test, at 27 C and 3.3 V, as the nearer of the two neighbouring codes whose 100 kHz group delays lie on either side of 0.748 us. The target sits 0.27% under 0.75 us because a held code's delay rises by up to 0.8% as the part leaves 27 C and 3.3 V, so the part stays centred in the 1% window over temperature and supply. `benches/trim_search.ctl` finds that pair by secant steps in three to five delay measurements.

## Results

Every figure is from the whole sign-off run in the clean-clone CI run of commit 0e087b9 (`signoff run signoff/bessel.toml`, as `.ci/run` makes it), with I2 simulated from its extracted layout and every other block from its schematic (xschem netlists with the kit's junction areas and estimated wire loads). tt is 3.3 V and 27 C, slow is ss devices with high passives at 3.0 V and -20 C, and fast is ff devices with low passives at 3.6 V and 85 C.

| figure | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| group delay at 100 kHz after trim | 0.7425 to 0.7575 us | 0.7469 us (code 35) | 0.7467 us (code 59) | 0.7507 us (code 9) | ac |
| delay departure below 400 kHz | 25 ns at most | 6.5 ns | 5.0 ns | 10.9 ns | ac |
| DC gain from the DAC source | -0.2 to 0.2 dB | +0.01 dB | +0.02 dB | -0.03 dB | ac |
| THD, 100 kHz, 1.65 Vpp differential | -55 dB at most | -67.3 dB | -69.3 dB | -68.1 dB | thd |
| settling from the enable edge | 10 us at most | 3.65 us | 3.71 us | 3.58 us | wake |
| ready after the output has settled | 0 us at least | 2.29 us | 2.23 us | 2.35 us | wake |
| tone delay, first full period after ready | 0.7425 to 0.7575 us | 0.7459 us | 0.7463 us | 0.7491 us | main |
| delay of a part trimmed at 27 C and 3.3 V, code held at -20 and 85 C each at 3.0 and 3.6 V | 0.7425 to 0.7575 us | 0.7469 to 0.7511 us | 0.7507 to 0.7537 us | 0.7482 to 0.7531 us | drift |
| the same, ten mismatch samples at slow and ten at fast | 0.7425 to 0.7575 us | | 0.7444 to 0.7565 us over the twenty | | drift |
| the same at the crossings: slow devices with low passives, fast devices with high passives | 0.7425 to 0.7575 us | | 0.7488 to 0.7526 us (code 12) | 0.7465 to 0.7506 us (code 56) | drift_crossed |
| delay drift at a fixed code from its trimmed value | 2% at most | 0.56% | 0.40% | 0.65% | drift |
| active power | 6 mW at most | 5.29 mW | | | supply |
| model against transistors, 100 kHz delay at the model's code | 0.5% at most | 0.004% | 0.001% | 0.008% | model |
| sequencer testbench mismatches, unknown outputs after reset | 0 | 0, 0 | | | ctrl |
| sequencer setup and hold slack at slow and fast with 5% derate, violations | 0 ns, 0 ns, 0 | 98.9 ns, 0.12 ns, 0 | | | flow |
| power-down current, logic included | 2 uA at most | | | 0.683 uA | supply |
| least op-amp DC gain in place (I4) | 70 dB at least | 81.0 dB | 81.6 dB | 79.0 dB | ota |
| least op-amp gain-bandwidth in place (I2) | 30 MHz at least | 80.4 MHz | 67.6 MHz | 99.1 MHz | ota |
| vc1 - vc2 within 0.1% after pwr_on | 3 us at most | 2.86 us | 2.94 us | 2.78 us | bias_wake |
| delay after trim, ten mismatch samples | 0.7425 to 0.7575 us | 0.7471 to 0.7513 us | 0.7448 to 0.7510 us | 0.7451 to 0.7503 us | ac |
| sigma of the code the delay asks for, ten mismatch samples | 1.5 codes at most | | 0.82 codes | 0.74 codes | ac |
| op-amp output common mode against vcm, sigma over ten samples (I3) | 5 mV at most | 2.57 mV | | | ota |
| Vc and mean of vc1 and vc2, sigma over ten samples | 0.5% and 1.5 mV at most | 0.43% and 0.82 mV | | | vcgen |
| least differential loop phase margin | 55 deg at least | 98.5 deg | 101.6 deg | 95.2 deg | loop |
| least common-mode loop phase margin | 45 deg at least | 70.3 deg | 73.1 deg | 67.2 deg | loop |
| vcm buffer loop phase margin | 55 deg at least | 76.2 deg | 80.8 deg | 71.9 deg | loop |
| largest loop gain of vcgen's core | -3 dB at most | -3.9 dB | -4.1 dB | -3.7 dB | loop |
| output noise, 1 kHz to 1 MHz (stretch) | 200 uV rms at most | 589 uV rms, missed | | | noise |
| THD (stretch) | -65 dB at most | -67.3 dB | -69.3 dB | -68.1 dB | thd |

Over ten fixed-seed mismatch samples at tt the trimmed delay stays within 0.7471 to 0.7513 us and the DC gain within -0.036 to +0.099 dB, and THD over five samples is -61.8 dB at worst. At ff devices, low passives, 3.6 V and -20 C, where the trim runs lowest, THD over five samples is -58.9 dB at worst (row thd_mismatch_cold). With the DAC's common mode 50 mV either side of vcm the DC gain stays within -0.10 to +0.12 dB at every corner (row dc_gain_dac_cm). The drift rows trim at each corner's process and passives with 27 C and 3.3 V, as a part is trimmed once in test, and then run at -20 and 85 C, each at 3.0 and 3.6 V, with the code held. The held delay rises by 0 to 0.8% from its trimmed value over those four points, so the test target of 0.748 us centres it in the window. The crossed drift rows do the same with the resistor and capacitor corners swapped, which gives slow devices with low passives and fast devices with high passives. Active power at fast is 7.96 mW (supply bench in the same run), because the op-amps' current follows vcgen's core up with temperature and with fast devices and low passives, and the specification sets no limit there.

![Gain and group delay of the trimmed filter at each corner](doc/datasheet_ac.png)

The plot is made by `make plots` (`scripts/plot_datasheet.py`) from the ac bench's rawfiles of the last whole sign-off run, beside the ideal fourth-order Bessel response. The band marks 0.75 us within 1%, and the lines mark 100, 400 and 450 kHz. The same command draws the wake transient and the worst corner's THD spectrum for the datasheet.

I2 is drawn in one Magic script, `layout/integ2.tcl`, and signed off on its own by `signoff run signoff/integ2.toml`: the kit's DRC, LVS by Magic and netgen, extraction, its differential loop margin on the extracted netlist at every corner, and the project's own LU.b and wide-metal spacing rules (`olegd/rules.py`, in KLayout's Python). It measures 213 by 173 um.

![Layout of I2](doc/integ2_layout.png)

The picture is made by `scripts/plot_layout.py` from the GDS that `make layout` builds.

The power-down current counts every pin, the outputs' load and the clock, reset and enable inputs among them. The supply bench simulates the sequencer as the kit's standard cells, synthesised by Yosys from `rtl/bessel_ctrl.sv` at every build (`scripts/synth_ctrl.tcl`, then `scripts/ctrl_spice.py`), with the clock running through the sleep window, because d_cosim draws no current. The other logic benches keep the sequencer in d_cosim. The datasheet for integration is doc/datasheet.md. The rows not met yet, and the parts not built yet, are in `signoff/pending`.

## Setting up and running

The project needs the machine's ngspice 45 (with d_cosim and Icarus' ivlng), xschem, Icarus Verilog, Yosys with its built-in read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` means signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

```
make sim BENCH=main CORNER=tt     # netlists the cells, builds the d_cosim library, simulates the filter at typical
make test                         # the tests of the measurement code
make layout                       # I2's GDS into build/layout
make crossings                    # the crossings, outside CI, into doc/crossings.md
make model-records                # the model's trim, drift and yield records into doc/model_records.md
make plots datasheet-table        # the datasheet's plots and table from the last whole sign-off run
```

`make signoff` runs the whole sign-off, and `.ci/run` does all of it from a clean tree as CI does. Its last run on a clean clone with an empty HOME, of commit 0e087b9, took 2155 s on 8 cores (25 s for the build and tests, 2100 s for bessel and 21 s for integ2, as `.ci/run` prints them) and ended SIGNOFF PASS for both configurations. That is past the 30 minutes that CI aims at, because the held-delay rows add twenty drift runs over mismatch and the crossed rows two more. The figures in the table come from that run. The project's own open items are listed in `signoff/pending`: the flatness with the DAC's common mode 50 mV off vcm, the vc1 headroom and vcgen's start at the hot slow crossing, and the isolated p-well.
