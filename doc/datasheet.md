# Bessel smoothing filter: datasheet

The filter is a fourth-order Bessel lowpass with 0.75 us of group delay and a 450 kHz corner, for the excitation DAC of a bio-impedance patch. It is a fully differential R-MOSFET-C leapfrog on IHP SG13G2 sg13_hv devices at 3.0 to 3.6 V. A 6-bit trim code sets the delay to within 1% at every corner, a wake sequencer brings it from power-down to a settled output in about 3 us, and it draws 0.65 uA while asleep at the fast corner, most of it in the sequencer's standard cells.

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

The DAC is modelled as a 50 Ohm source a side in every bench. The DC gain row, taken from the DAC's own source, holds for a DAC output impedance of up to 500 Ohm a side with its common mode at vcm, and up to 200 Ohm with its common mode 50 mV away from vcm (ac bench at rdac of 250 and 500 Ohm, all three corners).

## Operation

A rising en opens the sequencer's clock gate and releases its reset through a two-flop synchroniser. The sequencer then raises pwr_on and fast_charge together, drops fast_charge after 16 clocks (2 us at 8 MHz) and raises ready 29 clocks later. During the fast-charge phase the bias mirror and vcgen charge their nodes at a higher current, and the filter is settled within 1% about 3 us after the enable edge and ready rises another 2.7 to 3.0 us after that. A falling en resets every flop at once and closes the sequencer's clock gate, so while the clock runs on the logic draws its leakage and the gate's own clock load, 0.59 uA at the fast corner (supply bench).

![Wake at tt: the output, en and ready](datasheet_wake.png)

In power-down every internal node of the analog macro is held at a rail, the op-amps, vcgen and the bias mirror draw no current, and the outputs are released. The power-down current counts every pin: both supplies, vcm, ibias, the inputs and the outputs' load.

## Trim

The trim code is chosen once at test, at 27 C and 3.3 V. The 100 kHz group delay is measured at the code that halves the remaining range, from 0 to 63, until two neighbouring codes are left, and the nearer of those two to 0.75 us is kept. The delay falls as the code rises, by 0.83% to 0.91% a code, so half a step is under 0.5% at every corner. `benches/trim_search.ctl` does the same on the transistors, and `olegd/model.py` does it on the model.

The corners trim at codes 11 (fast) to 57 (slow), and the crossings of process, passives and temperature at codes 8 to 58 (doc/crossings.md), which leaves five codes spare at each end. Mismatch moves the code further (see Mismatch below).

## Results

Each row of the specification and of the project is listed below with its limit and its figure at the three corners. tt is tt devices at 3.3 V and 27 C, slow is ss devices with high passives at 3.0 V and -20 C, and fast is ff devices with low passives at 3.6 V and 85 C. Every analog figure comes from the whole sign-off run (`signoff run signoff/bessel.toml`), with I2 simulated from its extracted layout and every other block from its xschem schematic with the kit's junction areas and estimated wire loads. "Other runs" are the mismatch samples at tt and the sweeps of the DAC's common mode. The table is written by `make datasheet-table` from that run's values file.

<!-- rows: generated by scripts/datasheet_table.py (make datasheet-table); edit the script, not the table -->
<!-- end of rows -->

![Gain and group delay at the three corners, against the ideal Bessel response](datasheet_ac.png)

The spectrum below is the THD bench's own transient at the corner with the worst THD in that run.

![Output spectrum at the worst THD corner](datasheet_thd.png)

## Drift at a fixed code

A part is trimmed once, so the delay it keeps over temperature and supply matters as much as the trimmed value. The drift bench trims at each corner's process at 27 C and 3.3 V, holds the code and runs at -20 and 85 C and at 3.0 and 3.6 V. The worst departure is in the table above (row fixed_code_drift, 2% at most). The model repeats this over the full grid of -20, 27 and 85 C against 3.0, 3.3 and 3.6 V for each process in doc/model_records.md (`make model-records`). There the worst point is ff devices at 85 C and 3.0 V, where temperature and supply pull the same way: 2.17%, past the 2% that the row holds one direction at a time. It is listed in signoff/pending.

## Mismatch

Ten fixed-seed mismatch samples at tt each trim by the written procedure and meet the delay and DC gain rows, and five meet the THD row. The trimmed code moves by up to 12 codes between samples, far more than the units and capacitors explain: the model's 200 draws of unit and capacitor mismatch move it by one code (doc/model_records.md). At slow, one of five samples reaches code 63 with 0.7649 us, outside the delay row. Searches with mismatch switched on one block at a time put nearly all of it in the mirror of vcgen that sets the string current (MA and MSK, doc/design_notes.md). Enlarging that pair is the fix, not yet made, and the item is listed in signoff/pending.

## Noise

Integrated output noise from 1 kHz to 1 MHz is 551 uV rms at tt (noise bench, from .noise of the whole filter), against the 200 uV stretch row. The model estimates 553 uV rms from .noise of one unit and one op-amp, and splits it (model bench, tt):

| source | output noise, 1 kHz to 1 MHz |
|---|---|
| the four op-amps | 434 uV rms |
| the eight units of I1 to I4 other than the inputs | 330 uV rms |
| the two input units | 91 uV rms |

A unit's noise current is 11.3 times the noise power of a plain pair of 100 kOhm rppd resistors (model bench, tt, at 100 kHz), close to its output conductance factor F of 10.7. The op-amps dominate because the same output conductance, about F/Req at every summing node, raises each op-amp's noise gain. Lowering F would cut both parts, at the cost of the unit's linearity and headroom. ngspice has no periodic noise analysis, and nothing in the filter is clocked while it runs, so .noise covers the filter in operation.

## Layout

I2, the lossless integrator with its op-amp, CMFB, two common-centroid quads and C2, is drawn by `layout/integ2.tcl` and signed off on its own by `signoff run signoff/integ2.toml` (the kit's DRC, LVS by Magic and netgen, extraction, its differential loop margin on the extracted netlist at every corner, and the project's own LU.b and wide-metal spacing rules). It measures 206 by 147 um, 30,336 um2. The other integrators are not drawn.

![Layout of I2](integ2_layout.png)

## Control logic

The sequencer (rtl/bessel_ctrl.sv) is verified by a self-checking testbench around a reference model and by a reset test in Icarus (ctrl bench), and taken through the kit's stock OpenROAD flow at 8 MHz with slow and fast Liberty and a 5% derate (flow bench, rows flow_setup, flow_hold and flow_violations in the table). The flow's KLayout DRC also reports the chip-level density rules, which a block of this size cannot meet alone; they are printed by the flow bench and not counted. The supply bench simulates the synthesised sequencer as the kit's standard-cell transistors, so the power-down current includes the logic with the clock running. To keep the run short, the bench holds the clock low from 10 to 50 us, between the wake and the power-down window, and adds the logic's share of active power from whole clock cycles after ready.

## Plots

The plots are made by `make plots` (`scripts/plot_datasheet.py`) from the rawfiles of the whole sign-off run, and the layout picture by `scripts/plot_layout.py` from the GDS that `make layout` builds.
