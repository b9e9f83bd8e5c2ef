# THD breakdown at the slow corner

The THD row asks for -55 dB at 100 kHz and 1.65 Vpp differential, and the stretch row for -65 dB. The filter's distortion has three possible sources: the R-MOSFET units, the four op-amps, and their common-mode feedback. None of them can be replaced by an ideal part inside the filter, so we measure each one directly, in its own bench or in place, and compare it with the filter's own figure. Everything here is at the slow corner (ss, -20 C, 3.0 V, high passives).

All figures come from one run of `make thd-breakdown` on 2026-12-24 between 07:26 and 07:45 UTC, with the benches' DAC at 50 Ohm a side. The THD bench simulated I2 from its extracted layout and every other cell from its schematic (leaf cells netlisted from xschem), and the unit and op-amp benches are schematics. The circuit was still being changed at the time, so the figures belong to that run and move with the design.

## The filter

`signoff sim signoff/bessel.toml thd --corner slow --samples 5 -j 2` runs the THD bench at the nominal point and at five fixed-seed mismatch samples. The harmonics are taken over the last two periods of a 50 us run, after the trim search, and the tone is checked to be 1.65 Vpp at the DAC source.

| run | code | THD (dB) | HD2 (dB) | HD3 (dB) |
|---|---|---|---|---|
| nominal | 57 | -68.2 | -109.7 | -68.3 |
| sample 1 | 60 | -65.8 | -73.1 | -66.7 |
| sample 2 | 56 | -59.4 | -60.2 | -67.0 |
| sample 3 | 63 | -61.2 | -62.1 | -68.8 |
| sample 4 | 63 | -65.4 | -68.1 | -68.9 |
| sample 5 | 53 | -65.0 | -70.4 | -66.5 |

The nominal filter is limited by its third harmonic. Mismatch leaves the third harmonic within 2 dB of nominal and adds a second harmonic, which sets the two worst samples (2 and 3). The worst one, at -59.4 dB, is almost all second harmonic. Two samples also trim at code 63, the top of the range.

## One unit

`signoff sim signoff/bessel.toml unit --corner slow` drives one unit through the DAC's 1 kOhm into a virtual ground at 1.65 Vpp differential and 100 kHz, at code 32. The mismatch samples come from `signoff sim crossings/crossings.toml unit --corner slow --samples 5`.

| run | HD2 (dB) | HD3 (dB) | Req (kOhm) |
|---|---|---|---|
| nominal | -243.6 | -55.0 | 108.8 |
| sample 1 | -88.7 | -55.0 | 113.2 |
| sample 2 | -87.9 | -55.0 | 114.1 |
| sample 3 | -71.4 | -55.2 | 103.4 |
| sample 4 | -81.1 | -55.2 | 103.8 |
| sample 5 | -76.4 | -55.6 | 106.7 |

One unit's third harmonic is 13 dB above the filter's, so the ten units of the ladder do not add their third harmonics in phase. Note that the unit bench holds code 32 while the filter trims at 53 to 63 here, so the unit's overdrive differs from that in the filter.

The second harmonic of a unit exists only through mismatch of its quad. Over the five samples it is -76.7 dB rms. As an estimate, ten units with independent draws add to about -67 dB rms, the middle of the filter's samples (-60 to -73 dB). The units are the one contributor measured here that can account for the filter's second harmonic.

## The op-amp

`crossings/ota_distortion.sp` holds the op-amp open loop, loaded as I4 (10 pF and 100 kOhm, I3's input units, the loss unit and C4, each to a quiet 1.2 V). A 10 MOhm unity feedback holds its operating point and any offset, and 1 uF couplings put the tone on its inputs, so the loop gain at 100 kHz is about 1e-4 and the output carries the open-loop distortion. The tone is set from an AC run to give the wanted differential peak at the output, and the harmonics are taken after 32 periods.

| differential peak at the output (V) | open-loop gain at 100 kHz (dB) | HD2 (dB) | HD3 (dB) |
|---|---|---|---|
| 0.50 | 58.8 | -103.0 | -89.6 |
| 0.70 | 58.8 | -103.5 | -83.3 |
| 0.825 | 58.8 | -103.4 | -80.2 |

These come from `signoff sim crossings/crossings.toml ota_distortion --corner slow --at swing_vpk=0.5,0.7,0.825`. The integrators' outputs in the filter's nominal run swing 0.81 to 0.82 V differential peak, so 0.825 V is the swing they carry. Over five mismatch samples at 0.825 V, HD3 stays between -80.7 and -79.8 dB and HD2 between -100.6 and -92.9 dB. Open loop at full swing, the op-amp's HD3 is 12 dB below the filter's, and in place it is further divided by the loop gain at 300 kHz. Its HD2 is more than 30 dB below the filter's worst samples.

## The common-mode feedback

The THD bench also saves the four integrators' outputs, and `python3 -m olegd.transient cmfb RAW` gives each one's output common mode at twice the tone, against its own differential fundamental.

| run | I1 | I2 | I3 | I4 |
|---|---|---|---|---|
| nominal | 0.33 mV (-67.8 dB) | 0.30 mV (-68.5 dB) | 0.29 mV (-68.9 dB) | 0.28 mV (-69.1 dB) |
| sample 1 | 0.25 mV (-70.3 dB) | 0.01 mV (-95.1 dB) | 0.07 mV (-81.6 dB) | 0.20 mV (-72.3 dB) |
| sample 2 | 0.40 mV (-66.1 dB) | 0.11 mV (-77.3 dB) | 0.22 mV (-71.2 dB) | 0.13 mV (-75.5 dB) |
| sample 3 | 0.26 mV (-70.0 dB) | 0.14 mV (-75.4 dB) | 0.67 mV (-61.7 dB) | 0.48 mV (-64.6 dB) |
| sample 4 | 0.17 mV (-73.5 dB) | 0.64 mV (-62.1 dB) | 0.25 mV (-70.3 dB) | 0.13 mV (-75.7 dB) |
| sample 5 | 0.36 mV (-67.2 dB) | 0.02 mV (-91.2 dB) | 0.28 mV (-69.2 dB) | 0.27 mV (-69.6 dB) |

Mismatch moves the ripple by a factor of a few, but it stays under 0.7 mV, and the worst THD sample (2) peaks at 0.40 mV, close to nominal. A common-mode signal reaches the differential output only through a mismatch of the next stage, so a conversion of 1% would put this ripple near -100 dB.

## Budget

At slow, the filter's nominal -68.2 dB is third harmonic, and the units are its largest source. Over mismatch the second harmonic of the units' quads takes over and takes the worst samples past -65 dB, to -59.4 dB, which leaves 4.4 dB to the -55 dB row. The op-amps (-80 dB HD3 open loop at full swing) and the common-mode feedback (under 0.7 mV at 2f) are small beside the units. Holding -65 dB over mismatch needs better matching of the quads, or a unit whose second harmonic does not depend on it.

## Running it

`make thd-breakdown` runs every command above, two simulations at a time, and writes its runs under build/thd_breakdown. It is not part of CI.
