Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part in it and worked
only from the requirements and the plan, by hand calculation and small numpy solves. A second
reading of the plan found five more cases (rows 12 to 16), and a review of the first transistor-level
cut, which read its netlists and waveforms and ran it at the corners and crossings, found rows 17 to
23. A review of the corners, the drawn integrator and the model found rows 24 to 27 and 34, and a
review of the plan for the calibration loop of later work found rows 28 to 33. A review of the mismatch work found rows 35 to 42, and a reading of the sequencer's reset test found row 43, and one of the trim held over temperature found row 44. Each row gives the failing case, its severity, the fix, and the test or run that covers it now.
Figures are from the whole sign-off run (`signoff run signoff/bessel.toml`, in the clean-clone CI run of
commit efd54d2) with I2 extracted and the other blocks from their schematics, unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The unit sets THD. At A = 3 and S = 0.66 V one unit gives -39 dB at 1.65 Vpp, and the filter
       about -37 dB.
     - high
     - A near 16 with S near 0.58 V at typical (unit of 212 squares of rppd and 13.5/3.75 quad devices,
       1.35 times the replica's K). S is held down by the headroom of row 20.
     - unit bench: -61.6 dB per unit at tt (stretch row unit_hd3, -65 dB, missed). thd row: -67.1 dB at
       tt, -69.9 dB at slow, -67.8 dB at fast, and -64.5 dB in the worst of five mismatch samples.
   * - 2
     - DC gain follows a common-mode difference between units; with vcm made from the bias current it
       moves by about 0.6 dB over corners.
     - high
     - vcm is a pin shared with the DAC. The input units are 0.75% stronger than the rest, which takes
       back the gain lost to the op-amps' finite gain across the units' output conductance.
     - ac bench dc_gain, from the DAC source: +0.01 dB at tt, +0.02 dB at slow, -0.03 dB at fast. With
       the DAC 50 mV either side of vcm: -0.10 to +0.12 dB over the three corners (row dc_gain_dac_cm).
   * - 3
     - The sequencer's clocked flops break the 2 uA sleep row, and d_cosim draws no current.
     - high
     - Flops held in reset and the clock stopped by the kit's clock gate while en is low.
     - supply bench sleep_ua at fast, with the sequencer synthesised onto the kit's standard cells and
       simulated as transistors, the clock running and every pin counted: 0.665 uA, of which the logic
       draws 0.59 uA (0.665 uA in all in the whole sign-off run of commit efd54d2; the split from signoff sim of the supply bench at fast). The logic alone is over its 0.5 uA
       budget share, and the row's 2 uA holds.
   * - 4
     - No gate headroom for the quads at slow with the bulk at vss.
     - high
     - vcm at 1.2 V, vc2 made from a replica of a quad device, quads widened to 13.5/3.75 and the core of
       row 17 scaling the overdrive; the isolated p-well stays in reserve.
     - vcgen bench: vdd - vc1 at code 63 is 0.72 V at tt, 0.42 V at slow and 0.99 V at fast (stretch
       row vc1_headroom, 0.35 V, met).
   * - 5
     - The trim range misses the crossings, and a fixed code drifts by -7.6% to +9.7% over temperature.
     - high, outside CI
     - Rows 17 to 19.
     - ac bench codes: 34 at tt, 57 at slow, 13 at fast. The crossings are in doc/crossings.md, and the
       drift row in row 17.
   * - 6
     - THD counted on 45 dB of loop gain at 100 kHz; in place it is far less.
     - medium
     - The op-amp is linear by itself: about -78 dB open-loop HD3 at 0.41 V peak.
     - loop bench loop gain at 100 kHz: 29.7, 34.4, 36.5 and 34.3 dB for I1 to I4 at tt. The THD
       breakdown at slow is in doc/thd_breakdown.md.
   * - 7
     - Output noise is near 300 uV rms, not 160.
     - medium, stretch row
     - r held as near 1 as the quad's swing allows. The miss is printed.
     - noise bench: 597 uV rms at tt (stretch row, 200 uV, missed). The model bench splits it: 460 uV rms
       from the op-amps, 373 uV rms from the eight inner units and 101 uV rms from the input units.
   * - 8
     - One code moves the delay by 0.6 to 1.0%, so half a step takes up to 0.5% of the 1%.
     - medium
     - Half a step budgeted at 0.5%; the string is geometric (row 18).
     - ac bench neighbours: 0.90%, 0.85% and 0.94% a code at tt, slow and fast, so half a step is at
       most 0.47%.
   * - 9
     - A model that assumes a threshold misses the delay by 2% for 10 mV.
     - medium
     - The model takes the unit's Req at every code from a DC run of rmos with vcgen.
     - model bench: the model characterises each kind of unit at its in-place common modes over every
       code, prints the Req it used beside its code and the transistors', and agrees with the
       transistors on the 100 kHz delay to 0.006% at tt, 0.004% at slow and 0.007% at fast, and to
       0.009% or better at every crossing (doc/model_records.md). The planted fault
       model_quad_gates_swapped moves the figure to 607% at tt (model bench on a patched scratch
       copy), where the transistors have no trim code and are judged at the model's.
   * - 10
     - Quad devices of 6 um2 pass the DC gain over ten mismatch samples only 11% of the time.
     - medium
     - Quad devices of 51 um2, in common centroid with dummies in the drawn I2.
     - dc_gain_mismatch row, ten seeds at tt: -0.066 to +0.158 dB. layout/integ2.tcl draws each quad in
       one mirrored row, checked by LVS in signoff/integ2.toml.
   * - 11
     - CI takes 20 to 25 minutes on 8 cores with little margin.
     - medium
     - Short THD transient, only measured nodes saved, the faults aimed at short benches. The trim
       search takes secant steps, the loop bench starts its sweeps from nodesets, and the clock is
       held low where no figure needs it (design notes, section "CI time").
     - .ci/run prints its wall time and each configuration's: 888 s on 8 cores in the clean-clone run of commit efd54d2, of which bessel took 862 s with its three planted faults, and 928 s in the run of commit 532c173, against 1895 s before the CI-time work.
   * - 12
     - Each unit loads its summing node with F/Req, F = A r - (A - 1)/r. With a 30 MHz op-amp the extra
       capacitance distorts the ladder, and trim can't restore the ratios.
     - high
     - Row 19: each integrating capacitor is drawn smaller by the load of its units at typical.
     - ac bench delay_flatness: 7.2 ns at tt, 4.9 ns at slow, 14.9 ns at fast.
   * - 13
     - With vc2 held and only vc1 moving, the Rp term of Req can't be tuned, and the string spans
       1.25:1 in delay against 1.49:1 needed.
     - high
     - The code moves vc1 and vc2 in opposite directions about a sum held by the replica, so Req
       follows 1/Vc.
     - vcgen bench: the mean of vc1 and vc2 is 2.364 V at codes 0, 32 and 63 at tt.
   * - 14
     - A constant input can't show a gate voltage that is still settling when ready rises, and the main
       tone may be judged long after.
     - high
     - main judges the tone over the first full period after ready, with the tone running through wake-
       up; wake fails if ready rises before the output has settled.
     - main bench: 0.7518 us at tt. ready_after_settle row: 2.31 us of margin at tt, 2.39 us at fast.
   * - 15
     - The fallback p-well tied to vcm conducts through Rp when the outputs are held at vss in power-
       down, and the current leaves through vcm, outside the supply figure.
     - high
     - The quads keep their bulk at vss, so the fallback isn't built. If it is, the p-well must switch
       to vss before the internal nodes fall. sleep_ua counts current from every pin.
     - supply bench sleep_ua: 0.665 uA at fast, the sequencer included. The p-well case is listed.
   * - 16
     - The replica's source current flows into a vcm pin that promises to drive gates only.
     - high
     - The replica's source sits on vcmb, a buffered copy of vcm from its own follower.
     - Every bench drives vcm through 100 kOhm. loop bench vcm_pm_deg: 76.4 deg at tt.
   * - 17
     - The delay at a fixed code follows temperature by about 0.37% per kelvin (0.633, 0.747 and 0.936
       us at -20, 27 and 85 C, tt, code 40), because the replica is fed a fixed current and the quads'
       overdrive follows mobility.
     - high
     - vcgen runs from a constant-gm core of a quad-type device and the string's own rppd units, so the
       replica's overdrive and Vc both go as 1/(K R) and Req as rppd alone. The core's loop gets a row,
       and its start-up is shown by the wake benches.
     - drift row (trim at 27 C and 3.3 V, then -20 and 85 C and 3.0 and 3.6 V at that code): 1.09% at
       tt, 0.32% at slow, 1.85% at fast. cgm_loop_gain row: -3.9, -4.1 and -3.7 dB. wake and
       ready_after_settle rows at every corner.
   * - 18
     - The trim range misses the crossings: code 63 leaves 0.794 and 0.895 us at ss, 85 C and high
       passives, and ff, -20 C and low passives trims at codes 3 to 5. The crossings span 1.83:1 and
       the string 1.64:1.
     - high
     - Rows 17 and 19 cut the spread to about 1.47:1 (rppd and MIM). The string is geometric, 0.9% of
       Vc a code and 1.76:1 over 64 codes, centred by Rp.
     - ac bench: codes 34, 57 and 13 at tt, slow and fast; the crossings trim at codes 10 to 57 (doc/crossings.md, make crossings on commit efd54d2).
   * - 19
     - Flatness 26.5 ns at fast against 25, the delay droops from about 250 kHz, and the gain error
       reaches 2 dB by 1 MHz, because each unit's F/Req acts as capacitance through the op-amp's
       bandwidth.
     - high
     - Each capacitor is drawn 160 fF smaller for each unit at its summing node (four at I1, two
       elsewhere), which matches the ideal Bessel delay at 400 kHz at tt.
     - ac bench delay_flatness: 7.2, 4.9 and 14.9 ns at tt, slow and fast; the wider quads of row 34 raised the fast figure from 8.5 ns. At most 15.2 ns at the crossings (doc/crossings.md). The gain at 450 kHz is -2.8 dB against the ideal -3.0 dB; no row
       judges it.
   * - 20
     - The delay follows the supply at a fixed code: the replica feed has 0.12 to 0.18 V of drain room
       at 3.0 V against 0.15 to 0.19 V of Vdsat, and the follower loads share it (0.7344, 0.7474 and
       0.7534 us at 3.0, 3.3 and 3.6 V).
     - high
     - Quads of 12/4.5 with the overdrive set by the core, feeds and loads 4 um long.
     - drift row at 3.0 and 3.6 V: at most 0.48% at any corner. Scratch DC runs of vcgen: 0.33 V of
       room above the replica node at ss, 85 C and 3.0 V.
   * - 21
     - Power-down clamps the outputs to vss, so 23.9 uA flow from the load's 1.2 V into the clamps, and
       the outputs drop 1.2 V in nanoseconds when en falls.
     - high
     - The op-amps no longer clamp their outputs. The filter clamps the inner integrators' outputs to
       vss and releases outp and outn to the load.
     - supply bench at fast: sleep_ua 0.665 uA with every pin counted, of which the outputs' load draws
       0.0014 uA (sleep_load_ua, printed apart).
   * - 22
     - Each input side sees 27 to 32 kOhm, so a 1 kOhm DAC costs 0.31 to 0.44 dB, and the ac bench
       judges DC gain at the pins.
     - medium
     - DC gain and the THD amplitude are judged from the modelled DAC source, and the README's pin
       table gives the input impedance and the DAC impedance that the rows hold with.
     - ac and thd benches measure from the source; source_loss_db is printed beside the DC gain.
   * - 23
     - The code_step item overstated the step: the two neighbours of code 40 are two codes apart, so a
       code was 0.72% and half a step 0.36%.
     - low
     - The pending item and the design note are corrected; the half-step budget stays at 0.5%.
     - Row 8's figures, from the ac bench's neighbours.
   * - 24
     - Mismatch spreads the trimmed code beyond the string. At slow 6 of 20 samples trimmed at code 63
       and 5 missed the delay row (worst 0.844 us); the code's sigma was 5.3 codes at slow and 5.7 at
       fast, and the locked mismatch rows run at tt, where every sample trims.
     - high
     - vcgen's core is built in series units of MA's own size and vcmbuf's pair and load are
       enlarged, which brings vcgen's group to its share of the mismatch budget (rows 35 and 40), and
       the op-amps' CMFB is matched to its share (row 36).
     - Row delay_mismatch_corners, ten seeds at slow and fast: 0.7473 to 0.7517 us at slow (codes 56
       to 58) and 0.7470 to 0.7518 us at fast (codes 12 to 14), ac bench. Four attempts are recorded in
       the design notes ("Mismatch at the corners"); the third left one sample at slow 0.6 ns past
       the row.
   * - 25
     - The DAC's common mode moves the delay and bends it: with the DAC 50 mV off vcm the trim moves by
       about 0.08% of delay a millivolt and the flatness reached 27.3 ns at slow and 27.9 ns at fast.
     - medium
     - Not built yet: a common-mode hold at I1's summing nodes. The pin table states the
       sensitivity, about 0.08% of delay a millivolt.
     - Listed in signoff/pending (dac_cm_flatness): 30.3 ns at tt and 35.7 ns at fast with -50 mV,
       24.6 ns at slow with +50 mV, ac bench at dac_cm_offset -0.05 and +0.05. The wider quads of row 34
       raised it from 27.9 ns at fast. The DC gain at those points holds (row
       dc_gain_dac_cm).
   * - 26
     - The model's trim yield left vcgen, the op-amps, vcmbuf and the bias nominal, so it read 100% with
       codes 33 to 34 while the transistors spread over 24 codes.
     - medium
     - The yield record draws every block from pools of instances simulated with the kit's mismatch
       models: vcgen with its vcm buffer and bias, the op-amps and their bias lines, the units and the
       capacitors. Each draw moves the units through their sensitivities to vc1, vc2 and the common
       modes at both sides.
     - The record's yield section (make model-records, doc/model_records.md): the model's 200 draws
       trim at codes 20 to 54 (sigma 6.15 codes) against the transistors' 28 to 52 (sigma 7.59) over the
       ten seeds of the ac bench at tt, and it splits the spread into vcgen 5.22, op-amps 2.72, units
       and capacitors 0.25 and bias lines 0.16 codes. With vcgen's core and the CMFB matched (rows 35
       and 36) the draws trim at codes 32 to 36 (sigma 0.87) against the transistors' 33 to 36 (sigma
       0.86), split into vcgen 0.50, op-amps 0.59, units and capacitors 0.20 and bias lines 0.11.
   * - 27
     - Three benches (ota, bias_wake, sequencer) were run by no row, so the op-amp's own gain and
       bandwidth were judged nowhere.
     - low
     - The ota bench measures the four op-amps in place in the running filter and prints the least DC
       gain and gain-bandwidth (I4 and I2). bias_wake gets a row on vc1 - vc2 settling after pwr_on,
       which also shows that vcgen's self-biased core starts. The sequencer bench is removed: the
       ctrl testbench checks the sequence and counts, and the wake and main benches run it through the
       level shifters at every corner.
     - Rows ota_dc_gain (70 dB at least), ota_gbw (30 MHz at least) and vc_wake (3 us at most) at tt,
       slow and fast: 81.0, 82.5 and 78.4 dB; 80.6, 81.9 and 77.7 MHz; 2.84, 2.93 and 2.75 us (row 42).
       The first core gave 2.60, 2.68 and 2.46 us (signoff sim of the bias_wake bench).
   * - 28
     - The delay at a fixed code drifts by up to 2.2% over the grid of temperature and supply, and
       most of it is the ladder's kappa, not the unit: at ff devices, low passives and 3.0 V, equal
       delay needs Req 4.2% apart at -20 and 85 C as the op-amps' unity-gain frequency falls from
       42 to 33 MHz.
     - high
     - The on-chip calibration loop of later work must hold kappa as well as Req (row 29).
     - Not built yet. The model's record of the fixed-code drift over the full grid
       (doc/model_records.md) shows the case. Its worst point is 1.97%, at ff devices, 85 C and 3.0 V,
       inside the 2% of fixed_code_drift. It was 1.08% with vcgen's core in series units (row 40), and
       the wider quads of row 34 and the matched CMFB raised it, because their larger output
       conductance loads the summing nodes through the op-amps' falling bandwidth.
   * - 29
     - A replica that times only Req Ccal would leave kappa's 4.2% exposed.
     - high
     - The replica's summing node carries the ladder's weighted load as a fraction of Ccal, on a copy
       of the op-amp; the op-amps' bias follows 1/(K R) if the model leaves more than 0.25%.
     - Not built yet: the calibration loop is later work.
   * - 30
     - Mismatch outside the replica is not calibrated: the op-amps and vcmbuf move the trimmed code
       by 1 to 2 codes each, and one replica unit 1.05% of delay at 3 sigma.
     - high
     - In calibration mode the trim pins carry a signed offset, set once at test after a calibration.
     - Not built yet: the calibration loop is later work.
   * - 31
     - An automatic calibration after each falling en needs a clock that the host may stop and keeps
       the analog on far above the sleep row.
     - high
     - Calibration runs only on request (a rising cal_en while en is low), reports busy and needs the
       clock only while busy is high; a rising en aborts it and keeps the old code.
     - Not built yet: the calibration loop is later work.
   * - 32
     - A sign-only half-step search truncates, half steps alternate near 0.32% and 0.58%, and a
       result of 127 wraps one code line to 0.
     - medium
     - Ccal sized half a half step short, the largest half step measured over all 127 codes, and the
       offset sum clamped to 0 to 126 with a flag.
     - Not built yet: the calibration loop is later work.
   * - 33
     - The calibration's transistor runs (one whole-circuit calibration is 6 to 18 minutes) do not
       fit in CI at every corner, end and mismatch sample.
     - medium
     - The grid is judged on the model; the transistors get a block bench of the replica at every
       corner and one whole-circuit calibration at each of the three corners.
     - Not built yet: the calibration loop is later work. .ci/run prints its wall time.
   * - 34
     - THD misses at the cold fast crossing over mismatch: at ff devices, -20 C, low passives and
       3.6 V two of five samples give -54.5 dB, with the trim near the bottom of its range.
     - high
     - The op-amps' common-mode offset that sent the samples low is cut to its share (row 36). The
       filter's third harmonic there follows 1/Vc^2 through the units' output conductance, and the
       cold fast corner trims at the smallest Vc, so the quads are 13.5/3.75, 1.35 times the
       replica's K at the same S, which raises the unit's A from about 12 to 16. 15/3.75 gave 1 dB more
       but took the drift at ff past 2% (design notes, "THD at the cold fast corner comes from the
       units' small Vc").
     - Row thd_mismatch_cold (thd bench at fast with temp -20, five seeds): -62.09 to -60.33 dB at codes
       9 to 12, led by the third harmonic (-61.1 dB at worst), 5.3 dB inside the row. With the CMFB
       matched and the old quads it read -56.40 dB at worst on the schematic.
   * - 35
     - Enlarging vcgen's current-setting devices 36 times at the same W/L cut the code's sigma to
       4.99 codes at slow and 3.23 at fast but slowed vc1 - vc2 to 8.4 to 8.7 us after pwr_on, against
       the 3 us of vc_wake. At the same W/L only the threshold spread falls, while the gate capacitance
       grows with the area.
     - high
     - MA and MB are built from MA's own 1.3/4.5 units, four in series and thirty fingers wide, at
       MA's overdrive of about 0.5 V and 52.5 uA a branch. The string and feed sinks are mirrored
       from a long NMOS diode away from the core's gate, and the slow nodes that this leaves (nd and
       pf) are charged during fast_charge from small copies of their feed stages (row 42).
     - Row vc_wake (bias_wake bench): 2.84, 2.93 and 2.75 us at tt, slow and fast. Row wake: 3.63, 3.65
       and 3.55 us at tt, slow and fast, with ready 2.31, 2.28 and 2.39 us after the output settles. Rows vc_mismatch
       and vc_mean_mismatch over ten samples at tt: 0.416% and 0.89 mV. Row code_sigma_corners, met
       once the op-amps' share was done (row 36): 0.97 codes at slow and 0.73 at fast.
   * - 36
     - The op-amps' output common mode spreads by 14.8 mV sigma, which alone sets 2.72 codes of the
       trimmed code's sigma, and the samples that trim low also lose linearity as 1/S^2.
     - high
     - The bias diode, the tail and the CMFB sources are one 16/4 PMOS unit at L 4 um, the CMFB mirror
       runs 1:1 with MNC, MN3 and MN4 at 20/10, and the pairs are 30/1.6 with the linear range kept at
       0.64 V. A lead capacitor across each degeneration resistor and common-mode Miller capacitors,
       each behind 21 kOhm, compensate the loop again. I2's op-amp is redrawn with the PMOS units in
       one common-centroid row and MNC, MN3 and MN4 about one centroid, with dummies.
     - Row opamp_cm_mismatch (ota bench, I3 in place, ten seeds at tt): 3.72 mV against 5 mV. The yield
       record's op-amp group: 0.59 codes at tt and 0.70 at slow, its worst corner (doc/model_records.md).
       Rows code_sigma_corners (0.97 codes at slow, 0.73 at fast) and delay_mismatch_corners (0.7470
       to 0.7518 us over twenty samples) are met, thd_mismatch_cold has 5.3 dB of margin, cm_stability
       is 62.2 deg at worst (I4 at fast), and integ2 signs off with dm_stability 91 to 107 deg as drawn.
   * - 37
     - The plan's delay budget gave mismatch 0.2% of the 1%, although trim takes out a sample's
       error only while its code stays inside the string. Every sample trims inside at three sigma
       only if the total sigma is about 1.5 codes.
     - high
     - A mismatch budget in codes of sigma at each group's worst corner (doc/design_notes.md,
       "Mismatch at the corners"): vcgen with vcmbuf and its bias line 1.0 code, the op-amps 1.0, I1's
       common-mode loop 0.3 once built, the rest 0.4. The yield record prints each group's sigma beside
       its share.
     - The yield record at every corner and crossing (make model-records, doc/model_records.md).
       Rows code_sigma_corners at slow and fast over ten samples of the ac bench, on the code that the
       delay asks for.
   * - 38
     - The budget was converted at tt but is judged at slow, where a millivolt or a percent is worth
       more codes and the string has the least room above. Codes clipped at 63 understate the spread.
     - high
     - The yield record draws every block at tt, slow, fast and the crossings and prints the spare
       codes at three sigma at each. The ac bench prints the unclipped code (the trimmed code plus
       the remaining delay error over the local code step), and the code-sigma rows take its sigma.
     - The yield record's table at every corner and crossing (doc/model_records.md): 0.98 codes in all
       at worst (ff devices, -20 C, 3.0 V), with 3.1 codes spare above at slow. Row code_sigma_corners:
       0.97 codes at slow (unclipped codes 55.6 to 58.3) and 0.73 at fast (11.9 to 14.0), ac bench with
       ten samples at each corner; it read 3.15 and 2.14 codes before the CMFB was matched.
   * - 39
     - More transconductance in the CMFB's sense pairs does not cut the offsets that dominate, and
       at the same linear range it raises the currents whose relative error sets the offset.
     - high
     - The differential-difference CMFB is kept with each pair linear to 0.64 V, above the 0.41 V peak
       a side. MNC, MN3 and MN4 run 1:1 at 20/10 (about 0.4 V of overdrive, as much as MN3's drain
       room allows at fast), and MPC1 to MPC4 and MPT are one 16/4 unit at 16 times the old sources'
       area. The larger diode node is paid for by the common-mode loop's new compensation (row 36).
     - Row opamp_cm_mismatch: 3.72 mV over ten samples at tt. A copy of the op-amp alone with one group's
       mismatch at a time gave MNC 2.15 mV, MN3 and MN4 1.65 mV, the MPC sources 1.41 mV, MPT 1.22 mV
       and the pairs 0.79 mV (scratch runs, forty seeds, design notes). cm_stability at every corner:
       70.4, 77.0 and 62.2 deg. THD rows as in rows 1 and 34.
   * - 40
     - Lengthening vcgen's core at the same width doubles MA's overdrive, and MA's inversion level
       sets the residue of the temperature drift, which had 0.19% left at fast.
     - high
     - MA's overdrive is kept and the cut is taken from area: four series units of MA's own length,
       thirty fingers wide, with the current raised to keep the overdrive and Rd scaled to 55 string
       units.
     - Row fixed_code_drift: 1.85% at fast (drift bench). It was 1.82% with the first core and 0.93%
       with this one, and the wider quads of row 34 with the matched CMFB of row 36 took it back up,
       through the units' larger output conductance. The model's grid over -20, 27 and 85 C against
       3.0, 3.3 and 3.6 V at tt, slow and fast reads 1.97% at worst (doc/model_records.md).
   * - 41
     - The DAC common-mode loop at I1 brings an offset of its own that no budget line held: 5 mV of
       sense-pair offset sigma adds about 0.9 codes.
     - medium
     - A budget line of 0.3 codes for the loop, at most 1.6 mV of summing-node common-mode sigma.
     - Not built yet: the yield record lists the loop's share as not built (doc/model_records.md),
       and the loop stays in signoff/pending (dac_cm_flatness).
   * - 42
     - A start-up charge from a copy of ibias does not follow the core over corners: it would release
       the core about 43% high at slow and 33% low at fast.
     - medium
     - The core's own gates settle within the 2 us of fast_charge, so the charge goes to the two slow
       nodes it feeds. MRC and MRD copy MPC into MND at a sixth of their size, MQF and MQN copy MNF
       into MPF at a tenth, and each copy turns on a driver until its node reaches the core's own
       level. The copies are skewed 4% so that the drivers let go just short, and only the drivers
       are switched when fast_charge falls.
     - bias_wake bench at tt, slow and fast: release error of vc1 - vc2 -0.12%, +0.06% and -0.51%,
       settled 2.84, 2.93 and 2.75 us after pwr_on from power-down (row vc_wake), and settled before vdd
       stops rising on a 100 us supply ramp with pwr_on high.
   * - 43
     - With en and rst_n low from time zero the RTL's flops see no reset edge, and the first en never wakes it.
     - low
     - en & rst_n is an always_comb, which runs once at time zero.
     - ctrl bench (signoff sim): 0 unknown samples from reset test start 4, 0 mismatches in the declared_low set.
   * - 44
     - A part trimmed at 27 C and 3.3 V left the 1% window at 85 C: the op-amps' bandwidth fell, and the units' loading grew.
     - high
     - Op-amps biased from vcgen's core, Rd ends in rsil, trim target 0.748 us.
     - drift bench, held-delay rows: 0.7442 to 0.7569 us.
   * - 45
     - Slow devices with low passives, trimmed at 27 C and 3.3 V, left the 1% window at 85 C and 3.0 V.
     - high
     - vcgen's pf sources are twice as wide.
     - drift_crossed bench, held_delay_crossed rows: 0.7465 to 0.7526 us.
