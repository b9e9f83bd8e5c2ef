# THD breakdown at the slow corner

The THD row asks for -55 dB at 100 kHz and 1.65 Vpp differential, and the stretch row for -65 dB. The filter's distortion has three possible sources: the R-MOSFET units, the four op-amps, and their common-mode feedback. None of them can be replaced by an ideal part inside the filter, so we measure each one directly, in its own bench or in place, and compare it with the filter's own figure. Everything here is at the slow corner (ss, -20 C, 3.0 V, high passives).

All figures come from one run of `make thd-breakdown` on 2026-12-24 between 08:42 and 09:05 UTC, on commit 228ff9b, with the benches' DAC at 50 Ohm a side. The THD bench simulated I2 from its extracted layout and every other cell from its schematic (leaf cells netlisted from xschem), and the unit and op-amp benches are schematics. The circuit was still being changed at the time, so the figures belong to that run and move with the design.

## The filter

`signoff sim signoff/bessel.toml thd --corner slow --samples 5 -j 2` runs the THD bench at the nominal point and at five fixed-seed mismatch samples. The harmonics are taken over the last two periods of the run (50 us long then, 30 us now), after the trim search, and the tone is checked to be 1.65 Vpp at the DAC source.

| run | code | THD (dB) | HD2 (dB) | HD3 (dB) |
|---|---|---|---|---|
| nominal | 57 | -68.1 | -109.6 | -68.1 |
| sample 1 | 62 | -67.8 | -80.5 | -68.1 |
| sample 2 | 53 | -60.3 | -62.0 | -65.2 |
| sample 3 | 63 | -63.9 | -65.6 | -68.9 |
| sample 4 | 63 | -68.5 | -81.1 | -68.7 |
| sample 5 | 51 | -57.2 | -57.8 | -65.7 |

The nominal filter is limited by its third harmonic. Mismatch leaves the third harmonic within 3 dB of nominal and adds a second harmonic, which sets the three samples that miss -65 dB (2, 3 and 5). The worst one, at -57.2 dB, is almost all second harmonic and leaves 2.2 dB to the -55 dB row. Two samples also trim at code 63, the top of the range.

## One unit

`signoff sim signoff/bessel.toml unit --corner slow` drives one unit (the rmos cell of I2 to I4 and of I1's feedback, not the input units of I1) through the DAC's 1 kOhm into a virtual ground at 1.65 Vpp differential and 100 kHz, at code 32. The mismatch samples come from `signoff sim crossings/crossings.toml unit --corner slow --samples 5`.

| run | HD2 (dB) | HD3 (dB) | Req (kOhm) |
|---|---|---|---|
| nominal | -243.6 | -55.0 | 108.8 |
| sample 1 | -88.7 | -55.0 | 113.2 |
| sample 2 | -87.9 | -55.0 | 114.1 |
| sample 3 | -71.4 | -55.2 | 103.4 |
| sample 4 | -81.1 | -55.2 | 103.8 |
| sample 5 | -76.4 | -55.6 | 106.7 |

One unit's third harmonic is 13 dB above the filter's, so the ten units of the ladder do not add their third harmonics in phase. Note that the unit bench holds code 32 while the filter trims at 51 to 63 here, so the unit's overdrive differs from that in the filter.

The second harmonic of a unit exists only through mismatch of its quad. Over the five samples it is -76.7 dB rms. As an estimate, ten units with independent draws add to about -67 dB rms, against -63 dB rms over the filter's five samples (-57.8 to -81.1 dB). The units are the one contributor measured here that comes near the filter's second harmonic. The rest of the gap is not measured here: the input units of I1 are a cell of their own (rmos_in) that the unit bench does not cover, and the ladder weights each unit's error by where it sits.

## The op-amp

`crossings/ota_distortion.sp` holds the op-amp open loop, loaded as I4 (10 pF and 100 kOhm, I3's input units, the loss unit and C4, each to a quiet 1.2 V). A 10 MOhm unity feedback holds its operating point and any offset, and 1 uF couplings put the tone on its inputs, so the loop gain at 100 kHz is about 1e-4 and the output carries the open-loop distortion. The tone is set from an AC run to give the wanted differential peak at the output, and the harmonics are taken after 32 periods.

| differential peak at the output (V) | open-loop gain at 100 kHz (dB) | HD2 (dB) | HD3 (dB) |
|---|---|---|---|
| 0.50 | 58.8 | -103.0 | -89.6 |
| 0.70 | 58.8 | -103.5 | -83.3 |
| 0.825 | 58.8 | -103.4 | -80.2 |

These come from `signoff sim crossings/crossings.toml ota_distortion --corner slow --at swing_vpk=0.5,0.7,0.825`. The integrators' outputs in the filter's nominal run swing 0.82 to 0.83 V differential peak, so 0.825 V is the swing they carry. Over five mismatch samples at 0.825 V, HD3 stays between -80.7 and -79.8 dB and HD2 between -100.6 and -92.9 dB. Open loop at full swing, the op-amp's HD3 is 12 dB below the filter's, and in place it is further divided by the loop gain at 300 kHz. Its HD2 is more than 30 dB below the filter's worst samples.

## The common-mode feedback

The THD bench also saves the four integrators' outputs, and `python3 -m olegd.transient cmfb RAW` gives each one's output common mode at twice the tone, against its own differential fundamental.

| run | I1 | I2 | I3 | I4 |
|---|---|---|---|---|
| nominal | 0.34 mV (-67.7 dB) | 0.31 mV (-68.4 dB) | 0.30 mV (-68.8 dB) | 0.29 mV (-69.0 dB) |
| sample 1 | 0.40 mV (-66.3 dB) | 0.02 mV (-93.8 dB) | 0.06 mV (-81.9 dB) | 0.60 mV (-62.7 dB) |
| sample 2 | 0.19 mV (-72.9 dB) | 0.12 mV (-76.9 dB) | 0.23 mV (-70.9 dB) | 0.26 mV (-69.9 dB) |
| sample 3 | 0.20 mV (-72.3 dB) | 0.13 mV (-75.8 dB) | 0.66 mV (-61.9 dB) | 0.51 mV (-64.1 dB) |
| sample 4 | 0.37 mV (-67.0 dB) | 0.66 mV (-61.9 dB) | 0.25 mV (-70.2 dB) | 0.53 mV (-63.7 dB) |
| sample 5 | 0.33 mV (-68.0 dB) | 0.01 mV (-95.6 dB) | 0.29 mV (-68.9 dB) | 0.27 mV (-69.7 dB) |

Mismatch moves the ripple by a factor of a few, but it stays under 0.7 mV, and it does not follow the filter's second harmonic: the two worst THD samples (5 and 2) peak at 0.33 and 0.26 mV, close to nominal, while sample 4, with the filter's lowest second harmonic, has 0.66 mV. A common-mode signal reaches the differential output only through a mismatch of the next stage, so a conversion of 1% would put this ripple near -100 dB.

## Budget

At slow, the filter's nominal -68.1 dB is third harmonic, and the units are its largest source. Over mismatch a second harmonic takes over and takes the worst samples past -65 dB, to -57.2 dB, which leaves 2.2 dB to the -55 dB row. Of the parts measured, only the units' quads make a second harmonic of that order. The op-amps (-80 dB HD3 open loop at full swing) and the common-mode feedback (under 0.7 mV at 2f) are small beside the units. Holding -65 dB over mismatch needs better matching of the quads, or a unit whose second harmonic does not depend on it.

## Running it

`make thd-breakdown` runs every command above, two simulations at a time, and writes its runs under build/thd_breakdown. It is not part of CI.
