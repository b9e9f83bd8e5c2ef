# Design notes

Each entry is a failure met while building the filter, with its cause and the fix. Figures name the run that gave them, and all are from the schematic unless they say the drawn I2 is extracted. The first cut's entries come first; the corners, the drift at a fixed code and the drawn integrator follow.

## Filter and benches

**The filter trimmed at code 56 at typical.** The first unit (Rp of 118 um) gave 100.8 kOhm at code 32, but the filter's 100 kHz delay came out long, and the trim search stopped at code 56 of 63 (ac bench, tt). The cause is the unit's output conductance, F/Req with F near 10, which loads every summing node and acts through the op-amp's finite bandwidth like extra integrating capacitance. Rp was shortened to 104 um, so the unit is about 92 kOhm at code 32 and typical trims at code 40 (ac bench, tt), with slow at 28 and fast at 55.

**The code step was read as twice its size.** At code 40 the neighbouring codes gave 0.7528 and 0.7420 us (ac bench, tt), and the first note took that 1.4% as one code. The two neighbours are two codes apart, so one code was 0.72% and half a step 0.36%. The present string's step is given below.

**Control scripts loaded as a new circuit.** `source` of a file of control commands made ngspice read it as a deck, so the trim search ran on an empty circuit. The shared control steps are now pulled in with `.include` inside the `.control` block, which ngspice expands as text.

**The sequencer could not run after the trim search.** Icarus in d_cosim runs once per ngspice session ("This VVP simulation has already run and can not be reused"), so the AC runs of the search left the transient without its logic. The main and wake benches are now command benches (`olegd.logicbench`) that find the code in one ngspice session with `benches/search.sp` and run the transient at that code in a second one.

**The bias reference rose to hundreds of volts in power-down.** An ideal 10 uA source into the opened ibias pin had nowhere to go. The benches' reference now stops 0.3 V below vdd through a clamp diode, as a real mirror output would, and feeds from its own supply so that it stays out of the IP's supply current.

**Common-mode loops of the lossy integrators read as positive feedback.** The double injection at the CMFB sense resistors gave -171 deg at 1 kHz in I1 and -177 deg in I4 (loop bench, tt). In a lossy integrator the loss unit carries the output common mode back to the op-amp inputs, and the input pair turns it into an output common-mode shift of the same sign, so a second loop closes behind the break and puts a right-half-plane pole into the measured return ratio. The margin is read at the crossing (59 deg in I4), and the loop bench now kicks each integrator's output common mode and checks that it settles (cm_kick row), because the phase margin alone can't show closed-loop stability here.

**A 0 V source at the op-amp outputs measures only the differential loop.** The CMFB senses inside the op-amp, so the common-mode breaks sit across its 2.2 kOhm sense resistors instead, where a source in parallel injects as one in series would.

**Transient windows missed their first point.** ngspice stores the first point a few ns after tstart, so a DFT over the last two periods of a run that starts storing at 30 us reached outside the data. The THD and unit runs start storing 0.1 us before their window, now at 9.9 us.

**Vectors made with `let` are written as v(name) or i(name).** The rawfile reader now also finds them by their bare names.

**KLU left the loop bench's operating point unconverged.** With `.option klu` added to the loop bench, its operating point at tt failed gmin and source stepping and fell back to a transient, and the supply bench, given a second klu line, did not finish its transient at tt in 90 minutes (clean-clone CI run of commit b0ed700). Both benches are back to the settings they had, and KLU stays in the ac, thd, wake, main, search and drift decks, where it gave the same figures as the default solver (ac at tt, thd at fast and -20 C, wake and main at tt) in about 35% less time for ac and 20% less for thd.

## Op-amp

**The common-mode loop could not be broken at the output pins.** The first common-mode run read -66 dB, because the CMFB loop closes inside the cell. The sense resistors give the bench a place to inject.

**A CMFB diode against its loads gave 0.4 V of common-mode error.** The first-stage loads were lengthened to 2 um while the CMFB diode stayed at 1 um. The diode now has the loads' length and half their width, and the error is -2.8 mV (ota bench, tt). The CMFB transconductance is only about 26 uS a side, so the mirror's drain voltages must match.

**The outputs sat at 59 mV in power-down.** A 1 um clamp fought the 100 kOhm loads to 1.2 V. The output clamps are 4 um wide, and the outputs now sit at 12 to 17 mV.

**An open-loop distortion run with an L/C break drifted.** Its slow DC servo put a ladder of harmonics on the output. Open-loop HD3 is now taken in closed loop and referred back through the open-loop gain at 300 kHz (about -78 dB at tt and slow).

**Mirroring the reference diode into the loads would cancel the CMFB.** The reference half's current moves against the sensing half. The reference diode only matches drain voltages and is mirrored nowhere.

**The op-amps' common-mode offset moves the trimmed code by several codes.** Over the ten fixed seeds at tt the op-amp's output common mode sits -24.5 to +20.8 mV from vcm (ota bench, cm_error_mv, sigma 16.9 mV), and each millivolt of common mode at a quad moves its Req by about 0.2%, so the op-amps alone spread the trimmed code by about four codes. With mismatch left on in one group of the op-amp's devices at a time (the kit's mm_ok set to 0 on every other device of a scratch copy of the netlist, ota bench at tt, ten seeds), the sigma of cm_error_mv was 14.0 mV for the CMFB diode MNC, 8.5 mV for the first-stage loads MN3 and MN4, 10.8 mV for the CMFB tail sources MPC1 to MPC4, 5.4 mV for the first-stage tail MPT, 1.5 mV for the CMFB pairs, and under 0.05 mV for the input pair, the second stage, MPB and the resistors. The CMFB's degenerated pairs give only about 26 uS a side, so a 1% error in the currents that MNC, MN3, MN4, the MPC sources and MPT set is about 4 mV of common mode. Each of those devices would need about 16 times its area to bring the op-amps' share under one code, and MNC's gate node already sets the common-mode loop's second pole near its 6.3 MHz crossing, so the fix is a redesign of the CMFB with its loop compensated again, and of I2's layout, which draws the op-amp. The next two entries give it.

**The CMFB now holds the output common mode to about 3 mV.** Each group's share is its relative current error times about 0.8 V, the CMFB's current over its transconductance, so we cut the current errors and kept the linear range. The group figures below come from a copy of the op-amp alone in a resistive inverting loop with 90 kOhm units, 5 pF of feedback and I4's 10 pF and 100 kOhm load (scratch deck, forty seeds, mismatch left on in one group at a time), which reads 17.4 mV of sigma against 16.4 mV in place. Three changes made the cut.

1. The bias diode, the tail and the CMFB sources are built from one 16/4 PMOS unit for 5 uA: MPB is two units, each MPC two, MPT eight. A 4 um source beside the 1 um diode carried 18% less current, so the diode took the same length, and the output sources stay at 1 um with W cut from 96 to 80 um to keep 120 uA.
2. The CMFB mirror runs 1:1. Each source gives 10 uA, RA and RB are halved to 64 kOhm to keep the pairs' linear range at 0.64 V, and MNC, MN3, MN4 and MNR share one 20/10 size. For the same error a 1:1 mirror needs 28% less gate area than 1:2, and the diode carries twice the current, which keeps its node fast. The overdrive stops where MN3 still has 0.28 V above vdsat at fast, where the first-stage output sits at 0.67 V.
3. The CMFB pairs are 30/1.6.

The groups then read 2.15 mV for MNC, 1.65 mV for MN3 and MN4, 1.41 mV for the MPC sources, 1.22 mV for MPT and 0.79 mV for the pairs, 3.28 mV in all at tt, 3.63 mV at slow and 2.93 mV at fast (same scratch deck). In place, over ten fixed seeds at tt, I3's output common mode spreads by 3.72 mV (row opamp_cm_mismatch in the clean-clone CI run of efd54d2), and by 3.01 mV in a run before the quads were widened (ota bench on the schematic). The model's yield record puts the op-amps at 0.59 codes at tt and 0.70 at slow, their worst corner, against 2.71 and 3.20 before. Its pool of 100 op-amps spreads by 3.18, 3.52 and 2.82 mV at tt, slow and fast, so a millivolt is worth 0.19, 0.20 and 0.17 codes there, and the 5 mV of the op-amps' own figure is 0.93, 0.99 and 0.83 codes. The share in millivolts therefore needs no tighter figure at slow. The op-amp's DC gain rose from 76 to 81 to 83 dB with the longer loads, and the CMFB's doubled current took the active power from 4.97 to 5.28 mW at tt and to 6.03 mW at fast, where no row judges it (supply bench).

**The larger CMFB diode node cost the common-mode loop its margin.** With the 20/10 devices the node carries about 1.2 pF, and its pole came down near the loop's 6 MHz crossing. In the scratch deck with I4's load the common-mode margin fell to 30, 39 and 20 deg at tt, slow and fast, against 61, 67 and 54 deg before. Two things gave it back. A 0.2 pF capacitor across each degeneration resistor puts a zero near 12 MHz, because above it the pair's transconductance rises toward gm/2. Then a common-mode Miller capacitor of 0.39 pF runs from each output to each first-stage node. For a differential signal the two on a node cancel, and for the common mode they add to the Miller capacitor, which halves the crossing to about 2.7 MHz. The scratch deck then gave 68, 75 and 59 deg. These four capacitors still loaded xp and xn with 0.78 pF for the differential signal, and integ2's own bench read a differential margin of 51.1 deg at slow on the schematic and 50.4 deg as drawn, against its 55 deg row (`signoff run signoff/integ2.toml`), where the old op-amp gave 63.8 deg. A 21 kOhm rppd in series with each capacitor turns that load resistive above about 19 MHz, and the same bench now gives 91 to 107 deg as drawn, while the common-mode loop in place keeps 76.9 deg at slow (loop bench on the schematic). Removing the common-mode capacitors instead gave 61 deg differential but only 30 deg common mode at fast in the scratch deck. In the whole sign-off run the least common-mode margin is 62.2 deg (I4 at fast) and the least differential margin 83.9 deg, against 53.9 and 70.1 deg before (loop bench, clean-clone CI run of efd54d2).

**The model's op-amp fit broke at 83 dB of gain.** The model took 1/A0 as the mean real part of 1/A from 10 kHz to 1 MHz. At 1 MHz the second pole's term, f^2/(GBW fp2), is now about six times 1/A0, and the fit gave A0 = -21311 (model bench, tt). The real part is now fitted as a line in f^2, and the op-amp model keeps that term, so the model agrees with the transistors to 0.006% at tt (model bench).

## Trim generator, vcm buffer and bias

**A code bit stayed low in the block bench.** A `.param` can't be read inside `.control`, so an `alter` that used it failed and left both complements of b5 low, which opened both last-level gates. The bench now copies the supply from the first operating point.

**The operating point took a minute.** The mux nodes behind open gates are almost floating, and op went through gmin and source stepping with singular matrices. The block bench sets `rshunt=1e12`, which adds about 3 nA to its supply figure.

**PMOS devices at 10 uA needed 1.5 V of gate drive.** A 4/4 PMOS is too weak with uCox near 29 uA/V2. The follower loads are 40/2, and the level diode and followers 20/2.

**The vcm buffer's first polarity was positive feedback.** The loop is negative only with the mirror diode on the inn side.

**The vcm buffer's offset set most of the spread of the mean of vc1 and vc2.** With the core in its series units (below), ten fixed seeds of the vcgen bench at tt spread the mean by 3.93 mV of sigma, and vcmb alone by 2.96 mV, where the budget gives the mean 1.5 mV. The 2/2 mirror load and the 20/2 pair set it. The pair is now 80/4 and the load 5/5 over 77 kOhm of rppd a side, which cuts the load's gm to about a tenth of the pair's, and the mean's sigma is 0.89 mV, vcmb's 0.44 mV (row vc_mean_mismatch, vcgen bench at tt with ten samples). Two things went wrong on the way. With the pair's wells at vdd the operating point at slow failed gmin and source stepping at some codes (code 60 in the wake bench's search, and three trim steps of the ac bench at slow), while the same circuit with the wells at the tail converged. With the wells at the tail, the load's low gm puts the mirror pole near the loop's crossing: at fast the loop margin was 36.7 deg with a 160/4 pair and a 2.4 pF Miller capacitor, and 51.5, 63.1 and 72.6 deg with the 80/4 pair and 2.4, 3.75 and 5.4 pF (loop bench at fast, vcm_pm_deg, scratch copies of the schematic). The Miller capacitor is now 5.4 pF (60 by 60 um), and the margin is 77.0, 81.7 and 72.6 deg at tt, slow and fast (loop bench).

**The replica needs about 46 uA.** The mean of vc1 and vc2 sits 0.31 V (half of Vc at code 63) below the replica node, so the replica runs at about 0.66 V of overdrive. The three blocks draw 128 uA, above the 100 uA of the first budget, and active power is still 4.5 mW (supply bench, tt).

**The slow corner has 0.14 V above vc1 at code 63.** With the bulk at vss the threshold at -20 C leaves too little gate room at 3.0 V, so the follower's current source works in triode there (vcgen bench, slow). The filter still trims at code 28 at slow, far from code 63, but the stretch row vc1_headroom prints the miss.

**vcgen's larger core woke too slowly.** After the core was enlarged for matching, vc1 - vc2 took 3.16 us at tt, 4.80 us at slow and 2.73 us at fast to settle within 0.1% of pwr_on (bias_wake bench, schematic). The core itself settles within about 0.8 us, but nd and pf carry tens of picofarads of 50 um and 10 um long gates that only MPC's and MNF's 26 and 28 uA slew, so the string and the follower loads stayed off until late in the fast-charge phase. We now charge both nodes from small copies of their feed stages. MRC and MRD copy MPC into MND at a sixth of their size, and MQF and MQN copy MNF into MPF at a tenth. Each copy compares its node with the core's own level and turns on a driver (MRU for nd, MQD for pf) until the node gets there, so the levels follow the core at every corner rather than the bias current. The copies are skewed by 4% so that the drivers let go just short of the final values and the feed stages settle the last few millivolts themselves. The copies stay biased while pwr_on is high, 7 uA in all, and only the drivers are switched at the end of fast_charge. Switching the copies off kicked nd by 15 mV, and clamping the comparator nodes there did the same through MRD's gate charge. With the fix, and with vcmbuf as it is now, the settling is 2.84 us at tt, 2.93 us at slow and 2.75 us at fast (signoff sim signoff/bessel.toml bias_wake at each corner, schematic), so slow has only 0.07 us to spare, and power-down current is unchanged at 4.2, 3.4 and 27.9 nA. At the release vc1 - vc2 is off by -0.12%, +0.06% and -0.51%, and from a 100 us supply ramp with pwr_on tied high it is settled before vdd stops rising. The copies leave Vc and the mean unchanged at tt (vcgen bench before and after them: vc_trim 0.33038 V, vc_mean_trim 2.3636 V), and raise supply_ua from 249.5 to 256.2 uA. What is left is the boosts turning off at the end of fast_charge. While they are on, vc1 and vc2 sit about 0.24 V above their final values with their difference already right, and when they let go the two followers drop at different rates and the string's top node r dips by 28 mV, which moves vc1 - vc2 by up to 10% for about 0.4 us (scratch copy of the bias_wake bench at slow). A slower rise of pgb did not help, and without the boosts vc1 and vc2 are not up within the fast-charge phase at slow.

**At the hot end of the slow crossings the core settles late.** At ss devices, 85 C, high passives and 3.0 V vc1 - vc2 settles 3.05 us after pwr_on, past the 3 us of vc_wake, where the first core took 2.79 us (bias_wake bench in `make crossings`). Here the release is not the problem. The core's own current, read as the voltage across Rd at sb, is still 0.27% low when fast_charge falls and closes in with a time constant of about 0.33 us, and nd and pf follow it, so vc1 - vc2 is 17% low at the release with the boosts pinned against vdd, and still 0.1% off at 3.05 us (scratch copy of the bias_wake deck at that crossing). Smaller boosts give a release error of 0.8% but still 3.03 us. The fix is the one planned for the core's gates: charge g and pb from a small copy of the core, built from MA's units and the string's rppd, which settles in a few tens of nanoseconds, and let the core take over at the end of fast_charge. It is not built yet, and the item is listed in signoff/pending. At 3.6 V the same crossing settles in 2.96 us.

## Sequencer and level shifter

**Every clock edge counted twice.** The input bridge reported unknown between its two thresholds, and Icarus took 0, x, 1 as two rising edges, so ready came at 2.9 us. The bridges now have one threshold at 0.6 V.

**A failed measure went unnoticed.** A failed `meas` leaves no vector. The sequencer bench sets each value to -1 first, tests it, and quits with an error.

**A longer input NMOS leaked more.** A 0.3/0.5 low-voltage NMOS leaked 5.7 nA at ff and 85 C against 0.67 nA at 0.13 um, so only the PMOS of the input inverter is long.

**The RTL never reset when en and rst_n were low from time zero.** Every flop resets on the falling edge of en & rst_n, and with both inputs declared low there was no edge, so Icarus left the outputs unknown and the first en never woke the sequencer (640 unknown samples in the reset test and 71 mismatches in the self-checking bench). The old reset test assigned en and rst_n at time zero, and the x-to-0 step served as the edge. en & rst_n is now an always_comb, which runs once at time zero after every flop process waits, so the held level gives the flops their edge. The synthesised netlist is unchanged. The reset test's start 4 and the bench's declared_low set keep the case.

**The kit's Verilog buried real messages.** The whole cell library draws hundreds of "sorry" lines from Icarus. The build copies only the kit cells that the RTL instantiates and treats any warning as an error.

## Measurement code

**A loop with more than a full turn of lag could have read as stable.** To read the common-mode margins of the lossy integrators, the first version folded every crossing phase into one turn, so a differential loop with over 360 deg of lag at its crossing would have shown a positive margin. Only a loop flagged as having an open-loop right-half-plane pole now has its phase shifted, once, by a whole turn when it starts above +90 deg; every other crossing is read as it is, and a test holds a 40 ns delay in the loop to a negative margin.

**An ASCII rawfile cut inside its last value read as a shorter number.** The reader split the values into tokens, so a file cut in the middle of its final number still gave every point. It was found while writing the loop bench's nodesets from an ASCII operating point. The reader now refuses an ASCII file that does not end with the newline that ngspice writes, and a test cuts the last value of a sweep.

**The drift bench's crossed form refused every mismatch sample.** A sample's header names the resistor and capacitor corners as res_wcs_mismatch and cap_wcs_mismatch, which the first swap did not read, so all ten samples of `signoff sim signoff/bessel.toml drift_crossed --corner slow --samples 10` stopped with "has no other end" (commit 7945130). The swap now keeps the _mismatch suffix, and a test crosses a sample's header.

## Corners, drift and the drawn integrator

**The delay followed temperature at a fixed code.** The first cut fed its replica a fixed 46 uA, so the quads' mean overdrive went as the square root of 1/K, and the unit's Req moved by -12.5% at -20 C and +20.6% at 85 C from 27 C (one unit at code 40, tt, scratch DC runs of vcgen with rmos). vcgen now runs from a constant-gm core: MA and MB are quad-type devices and Rd is a chain of the string's own rppd units, so the core's current goes as 1/(K Rd^2). The replica's overdrive and the string's Vc then both go as 1/(K Rd), and Req as Rp Rd / Rstring. The same runs gave -0.71% and +1.16% with the first sizing.

**MA's width sets the residue of the temperature drift.** MA works at the core's current, so its inversion level decides how well its K follows the quads'. With MA 2/4.5 the unit's Req moved -1.4% and +2.1% over -20 to 85 C, with 1/4.5 it moved +0.95% and -0.57%, and 1.3/4.5 is between them (scratch DC runs, tt, one unit at code 31). The drift bench then gives 1.32% at tt, 0.69% at slow and 1.77% at fast, the largest of -20 C, 85 C, 3.0 V and 3.6 V after a trim at 27 C and 3.3 V. Most of what is left is the op-amp's bandwidth, which changes the summing-node loading with temperature.

**The string's heads made Req follow rppd by 12% for a 10% sheet change.** Each 195 ohm segment holds 35 ohm of head resistance that the resistor corners don't scale, so the string moved less than Rp and the core's resistor (res corners wcs and bcs at tt devices: +12.2% and -12.2%). Rd is now 205 units of the string's own segment, typed out by scripts/gen_vcgen.py in the same cell, and the same runs give +9.6% and -9.5%.

**The replica feed and the follower loads had no room at 3.0 V.** The first cut's replica node sat at 2.83 V at tt (0.47 V from vdd at 3.3 V, 0.18 V at 3.0 V), and vc1 at code 63 came within 0.14 V of vdd at slow. The quads are now 12/4.5, so the same conductance needs less overdrive, and the core scales the overdrive with 1/K instead of a fixed current. The replica node has 0.33 V of room at ss, 85 C and 3.0 V, and vc1 at code 63 sits 0.42 V under vdd at slow (vcgen bench). The feeds and loads are 4 um long.

**The core took 5 us to start.** MS3 first fed current from pb into g, but with g already held at 0.65 V by MA it had almost no gate drive, and pb crept down at 0.1 V/us (bias_wake bench, tt). MS3 now pulls pb to vss, and vc1 - vc2 settles within 0.1% 0.6 us after fast_charge falls.

**The trim range was too narrow and its step uneven.** The first string spanned 1.64:1 in equal steps, while the corners and crossings spread 1.83:1. With Req following rppd alone, the corners and crossings still spread about 1.47:1 in delay (rppd and MIM each +-10%). The string is now geometric: each code moves Vc by 0.9% (scripts/gen_vcgen.py), which gives 0.83% to 0.91% of delay a code (half a step at most 0.46%), and 1.76:1 over the 64 codes. Rp of 107 um centres it: with I2 extracted, tt trims at code 34, slow at 57, fast at 11, and the crossings at codes 8 to 58 (ac bench, doc/crossings.md). Two tries moved the centre the wrong way (82 and 97 um), because a longer Rp raises Req and so moves the trim to higher codes.

**vcgen's netlist kept an old string.** xschem writes the string cell inline into vcgen's netlist, and the Makefile rebuilt vcgen's netlist only from vcgen.sch, so two ac runs simulated the previous string. vcgen's netlist now depends on the string's schematic and symbol.

**The summing-node loading bent the delay curve.** Each unit's output conductance, about F/Req, acts through the op-amp's gain-bandwidth as extra integrating capacitance at its summing node. Reducing every capacitor by c for each unit at its node (four at I1, two elsewhere) gave 20.4, 12.0, 8.8, 4.5 and 2.3 ns of flatness at c = 0, 100, 140, 180 and 220 fF (ac bench, tt). The group delay at 400 kHz matches the ideal Bessel response (747.5 ns) between 140 and 180 fF, so c is 160 fF, and flatness is 4.1, 4.3 and 12.5 ns at tt, slow and fast. The gain at 450 kHz is still -2.8 dB against the ideal -3.0 dB, which no row judges.

**THD lost 8 dB to the smaller overdrive.** The quads' S fell from 0.89 to 0.58 V to give the replica and followers room, and the unit's HD3 goes as 1/(A S)^2. THD is -64.7 dB at tt and the unit -57.8 dB (thd and unit benches, tt), against -72.5 and -64.2 dB before. The binding row is -55 dB.

**The DC gain sat low at fast, and a DAC common mode 50 mV off vcm took it past -0.2 dB.** With the DAC 50 mV below vcm the DC gain was -0.19 dB at tt and -0.24 dB at fast, against -0.09 and -0.14 dB at vcm (ac bench at dac_cm_offset -0.05, row dc_gain_dac_cm). Three attempts were made. First, the design as above gave -0.241 dB at fast. Second, a replica feed 10% stronger raised S, but fast still gave -0.242 dB and slow ran out of codes (code 63 at 0.762 us), so the overdrive is not the cause. The low baseline is: each unit's output conductance, about F/Req with F near 12, hangs on a summing node that the op-amp holds only to its finite gain (73 dB at fast), and with four units at I1 that costs about 1% of gain, more at fast where the op-amp's gain is lower. Third, the two input units are drawn 1.2% stronger than the rest (rmos_in, Rp of 105.7 um), which puts the DC gain at +0.01, +0.04 and -0.05 dB at tt, slow and fast, and -0.15 to +0.16 dB with the DAC 50 mV either side of vcm (ac bench, tt, slow and fast). Once the op-amps reached 81 to 83 dB the gain sat about 0.05 dB high, so the input units are now only 0.8 um shorter than the rest (105.2 against 106 um), and the DC gain is +0.01, +0.02 and -0.03 dB at tt, slow and fast, and -0.10 to +0.12 dB with the DAC 50 mV either side of vcm (whole sign-off run of efd54d2).

**Mismatch moves the trimmed code by up to 12 codes.** Over ten fixed-seed samples at tt the search lands at codes 28 to 52, and over five at slow at 51 to 63, where one sample reaches only 0.7649 us at code 63 (ac bench at slow with five samples). Each sample still trims inside the delay row at tt. Followers of 40/4 in place of 20/2 and core devices of 2.6/9 in place of 1.3/4.5 gave the same codes sample for sample (ac bench at slow, five samples), so neither the followers' nor the core's thresholds are the cause. It is listed as open.

**The common-mode break of I2 was a dangling node in the drawn cell.** The extracted netlist is flat and names the op-amp's sense node xota_senp, so the source that the loop bench placed at xota.senp joined nothing, and the margin read "below one". The bench now names the extracted node.

**A part trimmed at 27 C and 3.3 V left the 1% window at 85 C.** The drift row held only 2%, and the ac bench trims every corner again at its own temperature and supply. With the code held, the 100 kHz delay at 85 C and 3.3 V was 0.7611 us at tt and 0.7643 us at ff devices with low passives (+1.09% and +1.85%), and two fast mismatch samples moved by 2.00% and 2.10% (scratch copies of the drift deck, and the drift bench at fast with two samples). Two terms made it. I3's gain-bandwidth in place (|A| f at 1 MHz) fell by 13.5% from 27 to 85 C at every process, 84.5 to 73.1 MHz at tt, and the units' output conductance turns into summing-node capacitance through it. The unit's Req at a held code fell by 1.3% from 27 to 85 C and rose by 1.6% at -20 C (DC runs of vcgen with one unit at tt), which partly cancelled the first term. The loading's share depends on the trim code, so at 85 C it moved the delay by 1.9% at ss, 2.5% at tt and 3.1% at ff devices, and no tilt of Req alone could hold all three. With the op-amps' current raised until I3's bandwidth matched its 27 C value, the same decks gave -1.3% to -1.6% at 85 C and +1.9% at -20 C at all three processes, so a held bandwidth leaves a term that a tilt of Req can take out. A bias mirror degenerated in weak inversion gave only 1.08 times its current at 85 C, where the bandwidth needs 1.21 (scratch DC runs).

vcgen's core current goes as 1/(K Rd^2), and it read 0.84 and 1.255 times its 27 C value at -20 and 85 C at every process. The op-amps now take their bias from a 20/10 copy of the core (MPO), through a second line of the bias mirror with its own filter, fast-charge short and clamps, and vcmbuf keeps the reference current. The Rd chain ends in 3.5 units of rsil, whose +3100 ppm/K tilts Req up with temperature: 3, 3.5 and 4 units gave held spans of 0 to 0.80%, 0 to 0.63% and -0.09 to 0.96% at ff (scratch drift decks with the core-fed bias). In the whole sign-off run the held delay then rose by 0 to 0.62% over the four ends at tt, slow and fast, and by -0.11 to 0.79% over the twenty mismatch samples. What is left is a bowl of about 0.35% at both ends of temperature and 0.36% between 3.0 and 3.6 V, most of it the core current's own rise with the supply. In this first attempt one fast sample of twenty trimmed 0.27% long at code 7 and reached 0.75787 us at 85 C and 3.0 V. The op-amps' current now spreads with process as the core does, so at ff devices, low passives and 85 C they draw about 40% more than at tt, and the cold fast THD samples lost 1.5 dB (-58.8 dB at worst).

**The trim target is 0.748 us.** With the circuit above, a held code's delay only rises from its trimmed value, by 0 to 0.79% over the four ends of temperature and supply, while half a code step puts the trimmed value anywhere within 0.46% of the target. A target of 0.75 us therefore let a sample that trimmed long leave the window when hot, and in the second attempt a target 0.27% lower centres the rise. The search deck, the model and the code measure share it, and a test holds them equal. In the whole sign-off run of commit 9d130e5 every held delay lies within 0.7442 to 0.7569 us over the twenty samples at slow and fast and within 0.7466 to 0.7531 us at the three corners, and the corners trim to 0.7465 to 0.7503 us at their own temperature and supply. The corners' codes are 35, 59 and 9 at tt, slow and fast, where they were 34, 57 and 13.

**Slow devices with low passives left the 1% window at 85 C and 3.0 V.** The held-delay rows ran only at tt, slow and fast, whose passives pull the same way as their devices, and `make crossings` trims again at each crossing's own temperature and supply, so no held code met slow devices with low passives. The drift bench's crossed form now swaps the resistor and capacitor corners between wcs and bcs, and the rows held_delay_crossed_low and held_delay_crossed_high run it at slow and fast. Trimmed at 27 C and 3.3 V (code 12, 0.7485 us), ss devices with low passives read 0.7399 us at 85 C and 3.0 V (drift_crossed bench at slow, commit 7945130). vcgen's replica feed M3 carried 64 uA there with a saturation voltage of 0.24 V, and the replica node r left it 0.23 V, so over the last 50 mV of supply r, the string taps, vc1 and vc2 fell together by 5.6 mV, and Req with them by 1.4% (DC runs of vcgen with one unit at code 12). The fix, at the first attempt, draws every device on pf twice as wide at the same length and current: MPF, M3, M4, M5, MQF and the boosts M6 and M7. Their saturation voltage there is 0.20 V, r falls by 0.95 mV over the last 50 mV against 0.5 mV over the 50 mV above it, and the held delay at the two crossings is 0.7488 to 0.7526 us at slow and 0.7465 to 0.7506 us at fast (whole sign-off run of 7fe0187), and 0.7452 to 0.7546 us over ten mismatch samples of slow devices with low passives (drift_crossed bench at slow with ten samples). The feed keeps 29 mV of drain room over its saturation voltage at that worst end; three times the width gave 47 mV for half as much again of area (DC runs). vc_wake moved from 2.83, 2.92 and 2.76 us to 2.86, 2.94 and 2.78 us at tt, slow and fast, and from 3.07 to 3.10 us at the hot slow crossing, which is listed; vdd - vc1 at code 63 there moved from 0.323 to 0.322 V (bias_wake and vcgen benches). Leaving the boosts at 400/10 woke 20 to 25 ns sooner, but the supply bench's transient then stopped with "timestep too small" at a clock edge at tt. The supply bench stops the same way at slow with the previous vcgen too (commit 7945130); its rows run only at tt and fast.

## The model

**The first cut of the model read the delay 1% short.** With every unit characterised with both sides at 1.2 V, the model's 100 kHz delay at code 34 was 0.7412 us against the transistors' 0.7485 us (tt). A check of each integrator's KCL against the filter's own node voltages showed each unit carrying 0.4% to 0.75% less current in place than the model gave it (probe sources in a scratch copy of the netlist, tt, code 34). The op-amps hold their outputs 2.9 mV below vcm, I1's summing node sits between that and the DAC's common mode, and 3 mV of common mode moves the quad's Req by about 0.6%, because it moves S and so Ga + Gb but not Ga - Gb. The model bench now reads the common modes from the filter's operating point and characterises each kind of unit where it sits: the input units between the DAC and I1's summing node, I1's other two units between the op-amp outputs and that node, and the rest between op-amp outputs and summing nodes. It also takes the coupling that the extracted I2 adds between each output and its summing node (16 fF a side). The model then agrees with the transistors to 0.003% at tt, 0.008% at slow and 0.003% at fast (model bench).

**The op-amp noise deck latched at the rail.** Closing the op-amp under test with an inductor from each output to the opposite input fed its common mode back as well, and the outputs went to 3.29 V and pulled vcm to 2.87 V through the load. The DC loop now goes through controlled sources that return only the differential output and hold the input common mode at 1.2 V, so vcm and the units' bias are untouched.

**The trim spread under mismatch comes from vcgen's string mirror.** Searches of the trim code at tt with the kit's mismatch models, and with mismatch switched off (mm_ok=0) in every device but one group, gave these codes against 34 without mismatch (seeds 7, 10 and 1, search deck): vcgen alone 38, 30 and 41, the op-amps 36, 35 and 36, vcmbuf 33, 32 and 34, and the bias, the units and the capacitors 34 each time. Within vcgen, MA and MSK alone gave 33 and 41 (seeds 7 and 10), and the followers, the replica with its feed, and the string with its muxes gave 34 or 35. MSK copies the core's current into the string, so its mismatch against MA scales Vc, and the unit's Req with it. Both are 1.2 to 1.3 um by 4.5 um. The model's own record agrees that the units and capacitors move the code by only one (doc/model_records.md). Scaling MA, MB and MSK up at the same W/L is the fix, not yet made, because the core's start-up and its temperature drift depend on those devices.

**The supply bench ran past signoff's 30 minutes with the sequencer as transistors.** With the clock running for the whole 60 us at fast, every clock edge cost the whole filter about 40 time steps. The bench then held the clock low from 10 to 50 us, where no figure is taken, and kept it running through the wake and the sleep window. Active power takes the logic's share from whole clock cycles after ready. Each supply run took about 12 minutes (signoff sim of the supply bench at tt and fast). The present windows are under "CI time".

**The yield record drew only the units and capacitors.** With vcgen, the op-amps and the bias nominal, its 200 draws trimmed at codes 33 to 34, while the transistors' ac bench over seeds 1 to 10 trims at codes 28 to 52 with a sigma of 7.6 codes. The record now draws every block from pools that ngspice simulates once with the kit's mismatch models: 50 instances of vcgen with its vcm buffer and bias (vc1 and vc2 at every code, and the four op-amp bias line currents) and 100 op-amps (DC gain and gain-bandwidth by the model's own fit, and output common mode), besides the units and capacitors. A nominal bench gives each unit kind's sensitivity to vc1, vc2 and the common modes at its two sides at every code, and each summing node's common mode follows from the op-amp outputs that drive its units, because no DC flows into an op-amp input. The model now trims its draws at codes 20 to 54 with a sigma of 6.15 codes, against 28 to 52 and 7.59 codes on the transistors (`python3 scripts/model_records.py yield`, tt, doc/model_records.md). Drawn alone, vcgen gives 5.22 codes of sigma, the op-amps 2.72, the units and capacitors 0.25 and the op-amps' bias lines 0.16.

**The yield record read small groups in whole codes.** Its first budget table took each group's sigma on the trimmed code, which moves in whole steps and stops at 0 and 63. At tt the units, capacitors and op-amp bias lines then read 0.47 codes and were marked over their 0.4 share, and a group that moves the delay by well under a code could read anything from 0 to about 0.5 codes by where the nominal delay fell in its step. The record now takes every sigma on the code that the draw's delay asks for, unclipped, as the ac bench does for the transistors, and the same group reads 0.21 codes at tt (`python3 scripts/model_records.py`, doc/model_records.md).

**Every batch of the vcgen pool drew the same ten instances.** The pool runs ten instances at a time, because the operating point of many self-biased cores needs gmin stepping (about 60 s for ten, and 244 s for twenty in one run). Every run took the header's seed 1, so the five batches repeated one set of ten, and the pool read 1.59% of Vc sigma and 4.07 codes of trim sigma. Each batch now has a seed of its own, as does the op-amp pool, and Vc sigma is 2.51%.

**The op-amps' common-mode error moves the trim by about three codes.** Each op-amp holds its output common mode to vcm only within its CMFB's offset, 14.8 mV sigma in the record's pool and 16.4 mV over 46 seeds of the filter's own operating point (the model bench's filter deck with the mismatch models, tt, code 32, scratch copies). At every seed each summing node sat within 0.12 mV of the mean of the outputs that drive its units (with I1's input units at the DAC's common mode). We put each seed's measured shifts (vcgen's Vc and mean, and the four output common modes) into the model with everything else nominal, and it trimmed seeds 1 to 10 at codes 39, 31, 40, 41, 29, 35, 52, 30, 42 and 28, against the transistors' 39, 30, 39, 41, 29, 35, 52, 30, 42 and 28 (ac bench, tt, 10 samples). The record's smaller sigma therefore comes from its pools, not its equations: the 50 vcgen instances spread Vc by 2.51%, the 46 seeds in place by 2.95%, and a sigma from ten samples is itself uncertain by about a quarter.

**The op-amp bench loaded the op-amp more lightly than I4 does.** It drove one op-amp through plain rppd resistors for the units, a 7.1 kOhm shunt for their output conductance and one 0.83 pF square for C4, where the filter draws two 12.99 um squares (0.51 pF a side). It read 75.3 dB and 86.2 MHz at tt, against 73.8 dB and 86.3 MHz for I4 in the filter (scratch AC runs of the ac deck at codes 11, 34, 57 and 63, tt). The bench now measures each op-amp in the running filter at code 32, as its output over its summing-node voltage, and prints the least of the four. I4, which also drives the output load, has the least DC gain, and the drawn I2 the least gain-bandwidth. The trim code moves these gains by under 0.04 dB (codes 11 to 63, tt). Rows ota_dc_gain (70 dB) and ota_gbw (30 MHz) hold with 73.78, 75.25 and 71.74 dB and 81.69, 82.81 and 79.20 MHz at tt, slow and fast (`signoff sim signoff/bessel.toml ota bias_wake --corner tt,slow,fast`). The bench no longer breaks the op-amp's loops, because the loop bench judges both margins of every integrator in place. The model bench prints higher op-amp gains (77.9 dB for I4 at tt), because its single-pole fit over 10 kHz to 1 MHz extrapolates A0 rather than reading it at 10 Hz. Its delay is set by the gain in that band, and it still agrees with the transistors to 0.0034% at tt (model bench, tt).

**The sequencer bench is removed.** It timed pwr_on, the fall of fast_charge and ready from en, through level shifters on vdd, and no row used it. The ctrl testbench checks the sequence and its counts, and the same sequencer in d_cosim drives the level shifters inside bessel_core in the wake and main benches at every corner, whose rows judge the settled output and the delay after ready. The wake bench also prints ready_us. ready stays on vddd in the design, so the bench's shifter on ready timed a path that the chip does not have.

**vcgen's wake gets a row.** The bias_wake bench times vc1 - vc2 from pwr_on to within 0.1% of its final value. The wake bench can't see it, because the filter's DC gain does not depend on Vc, and a late Vc would show only in the main bench, as a delay error of 1% after ready. Row vc_wake holds it to 3 us, the wake budget's 2 us of fast-charge and 1 us for the bias and op-amps, and it is 2.60, 2.68 and 2.46 us at tt, slow and fast (same run as above). vcgen's constant-gm core is self-biased, so the row also shows that it starts from power-down.

**The yield record read a restarted vcgen at ff devices, -20 C and 3.0 V.** With the wider quads, the record gave the units and capacitors 2.23 codes of sigma at that crossing, against 0.29 codes at 3.6 V, and the transistors' ac bench over ten seeds there gave only 0.97 codes in all (`signoff sim crossings/crossings.toml ac --corner ff_cold_low_3v0 --samples 10`). The spread deck measures the units' output conductance in a second operating point after alterparam and reset. That run started afresh, and vcgen's self-biased core settled with vc1 at 1.68 V and vc2 at 1.67 V instead of 2.42 and 2.19 V, so every unit was nearly off and the pool's output conductance was noise about zero. The deck now moves its drives by alter, so the second run starts from the first one's solution, and the record fails if vc1 or vc2 moves by more than 1 mV between the runs. The sensitivity deck also sweeps its load run after alterparam and reset, so it saves vc1 and vc2 and the record makes the same check at every code.

## Mismatch at the corners

**vcgen's core sets most of the trim spread, and enlarging it slowed its start.** A search at tt with mismatch left on in one group at a time (the kit's mm_ok set to 0 on every other device, ten seeds, the unit's Req at code 32 from a DC run of vcgen with one unit) gave an rms change of 7.7% for everything, 5.9% for vcgen, 5.2% for MA against MB, 2.2% for MSK, 1.0% for the PMOS mirror, 1.4% for vcmbuf (mostly its 2/2 mirror load), 3.6% for the op-amps, and 0.2% or less for the followers, the replica, the string, the units, the capacitors and the bias. Over the ten fixed seeds that first design trimmed at codes 50 to 63 at slow (sigma 5.67 codes, three samples past the delay row, the worst at 0.8445 us) and 6 to 26 at fast (sigma 6.43 codes, every delay within 0.7471 to 0.7528 us), from the ac bench with ten samples at each corner.

**Mismatch is budgeted in codes, at each group's worst corner.** Trim takes out a sample's error only while its code stays inside the string, and the corners already trim at codes 10 (fast) and 57 (slow), with the crossings at 8 to 58. Every sample trims inside at three sigma only if the trimmed code's sigma is about 1.5 codes. We split that between the groups of blocks below. Each share is in codes of sigma at the group's worst corner, and each group also has a figure of its own that a block bench can hold at tt. The yield record draws each group alone and all of them together at tt, slow, fast and the crossings, prints each group's sigma beside its share and the spare codes at three sigma at each end of the string (doc/model_records.md, "Budget at every corner"). The ten transistor samples of the ac bench at slow and fast are its check.

| group | share (codes) | own figure, limit at tt | own figure now | codes now, worst corner |
|---|---|---|---|---|
| vcgen with vcmbuf and its bias line | 1.0 | Vc sigma 0.5%, mean of vc1 and vc2 1.5 mV | 0.42% and 0.89 mV (rows vc_mismatch and vc_mean_mismatch) | 0.55 at ff_cold_low_3v0 |
| the four op-amps | 1.0 | output common mode 5 mV | 3.72 mV (row opamp_cm_mismatch, I3 in place over ten samples) | 0.70 at slow |
| I1's input common-mode loop | 0.3 | summing-node common mode 1.6 mV | not built | |
| units, capacitors, op-amp bias lines | 0.4 | as drawn | | 0.29 at ff_cold_low_3v0 |
| total | 1.5 | | | 0.98 at ff_cold_low_3v0 |

The codes in the last column are the model's (yield record, 200 draws, `make model-records` on commit f354635), on the code that each draw's delay asks for, unclipped. At tt the model gives 0.87 codes against 0.86 on the transistors' ten seeds. At three sigma the spread leaves 3.1 codes spare above at slow and 7.1 below at the cold fast crossing. On the transistors the code that the delay asks for spreads by 0.97 codes at slow (55.6 to 58.3) and 0.73 at fast (11.9 to 14.0), over ten fixed seeds of the ac bench at each corner (row code_sigma_corners, clean-clone CI run of efd54d2). Before the CMFB was matched the model gave 3.21 codes in all at slow, 3.20 of them the op-amps', and the transistors 3.15 codes at slow and 2.14 at fast.

**vcgen's core is built in series units of MA's own size.** A mirror's current error goes as its threshold spread over its overdrive, and MA's overdrive of about 0.5 V is where MA's K follows the quads' over temperature (see "MA's width sets the residue of the temperature drift"). So the overdrive stays and the cut comes from area. MA is four series units of 1.3/4.5 and thirty fingers wide (39u/4.5u with ng=30 a unit), and MB is four times MA. The series units keep the overdrive at the same current a finger, and the thirty fingers carry 52.5 uA a branch, with Rd scaled to 55 string units (5.3 kOhm) to keep Vc. The core mirror MPA and MPB is 120/10 on a gate of its own at 0.45 V of overdrive, well above what the replica node's headroom allows the feeds. The string and feed sinks are mirrored from MPC into a long NMOS diode (MND, 30/50), away from the core's gate, and MSK and MNF copy MND at 50 um of length. Their common error moves the string and the replica feed together, which the mean of vc1 and vc2 does not see. The devices were picked from the one-group-at-a-time search (mm_ok set to 0 on every other device, ten seeds, vcgen bench at tt, scratch copies). With only vcgen's devices drawn, Vc spreads by 0.30% and the mean by 0.42 mV, against 2.4 to 3.2% and 5.1 mV before. The core now gives 0.20% of Vc, MSK 0.33 mV and MNF 0.22 mV of the mean, and MPC with MND 0.015 mV, where the first core gave 2.73% and 3.5 mV, and MSK 1.07% and 4.1 mV.

The drift at a fixed code fell with it, to 0.41%, 0.56% and 0.93% at tt, slow and fast (drift bench, from 1.27%, 0.68% and 1.82%), and the model's grid over -20, 27 and 85 C against 3.0, 3.3 and 3.6 V now gives 0.53%, 0.72% and 1.08% at its worst point for tt, ss and ff devices, from 2.17% at ff (make model-records), and Vc moves by 0.53% between 3.0 and 3.6 V at tt, from 1.05% (vcgen bench at both supplies). The vcgen bench draws 256 uA at tt with its bias and vcmbuf, against 105 uA before, and the active power is 4.97 mW at tt and 5.78 mW at fast, against 4.47 mW at tt with the first core (supply bench). Power-down current is 0.66 uA at fast. The core's larger gates slowed its start, which the fast charge of nd and pf pays for (see "vcgen's larger core woke too slowly").

The attempts on the row delay_mismatch_corners so far:

1. Followers of 40/4 and core devices of 2.6/9 (an earlier entry): the same codes sample for sample.
2. MA, MB and MSK at 36 times their area (MA 7/27, MB four fingers of 7/27, MSK 6.58/27), the core mirror, replica feed and follower loads at twice the length and width, and vcmbuf's pair at 40/4 and mirror load at 8/8. The codes then spread over 46 to 63 at slow (sigma 4.99 codes, every delay within 0.7472 to 0.7526 us) and 4 to 15 at fast (sigma 3.23, 0.7482 to 0.7520 us), and the drift row improved to 1.50% at fast. But vc1 - vc2 then settled 8.4 to 8.7 us after pwr_on at tt, slow and fast (bias_wake bench, row vc_wake, 3 us at most, 2.5 to 2.7 us before), because the core's gates carry 36 times the capacitance, so the delay would still be moving for about 3 us after ready. The vcm buffer's loop margin also fell to 40.6 deg at fast (loop bench, vcm_pm_deg, no row yet), which a Miller capacitor of 35 by 35 um in place of 25 by 25 um brought back to 57.6 deg. The change was not kept.
3. vcgen's core in series units of MA's own size as above, vcmbuf's pair at 80/4 and its load at 5/5 over 77 kOhm, and the fast charge of nd and pf. vcgen's group is inside its share, and the row is met at fast (0.7471 to 0.7521 us, codes 8 to 15). At slow one sample of ten stops at code 63 at 0.75809 us, 0.6 ns past the row, where the delay asks for code 64.3 (ac bench with ten samples at each corner). The codes spread by 3.15 at slow and 2.14 at fast, and the op-amps' share, which is not done yet, is what is left.

4. The op-amps' CMFB matched to about 3 mV of output common mode (see the op-amp section), with the quads at 13.5/3.75 for the cold fast corner's THD. Every sample now trims inside the row: 0.7473 to 0.7517 us at slow and 0.7470 to 0.7518 us at fast, and the code that the delay asks for spreads by 0.97 codes at slow and 0.73 at fast (ac bench with ten samples at each corner, I2 extracted). The transistors at the cold crossing with 3.0 V give 0.97 codes and 0.7468 to 0.7530 us (crossings' ac bench, ten samples).

The row is met, and with it code_sigma_corners.

**THD misses at the cold fast crossing over mismatch.** At ff devices, low passives, 3.6 V and -20 C the nominal filter trims at code 8 with -59.2 dB of THD, all third harmonic, but over five fixed seeds two samples trim at codes 5 and 2 and give -54.49 and -54.55 dB (third harmonic up to -55.14 dB, second up to -59.73 dB; thd bench at fast with temp -20 and five samples). Pinning the nominal filter's code there gave -58.3 dB at code 2 and -60.6 dB at code 16 (scratch copy of the thd bench with the code fixed), so the code alone moves the third harmonic by little. The low samples are those whose quads get less S: an op-amp's common-mode offset that raises the quads' source lowers S, which shortens Req, so the trim runs low, and raises the unit's third harmonic as 1/S^2. The first attempt, vcgen enlarged as in attempt 2 above, left the worst sample at -54.44 dB (codes 0 to 10), and it was not kept. The second, vcgen's core in series units with vcmbuf enlarged (attempt 3 above), meets the row by only 0.03 dB: over the same five seeds the samples trim at codes 6 to 15 and the worst two give -55.03 and -55.31 dB at codes 6 and 7, now led by the second harmonic (-58.59 and -59.67 dB), against -59.02 dB for the nominal filter at code 9 (thd bench at fast with temp -20 and five samples). The op-amps' common-mode offset still set the low samples. With the CMFB matched and the quads widened ("THD at the cold fast corner comes from the units' small Vc" below) the row has its margin.

**THD at the cold fast corner comes from the units' small Vc.** At ff devices, -20 C, low passives and 3.6 V the quads have the same S as at slow (the replica's overdrive is 0.26 and 0.25 V), but the filter trims at code 9, where Vc is about 0.23 V against 0.34 V at slow. At a fixed corner the filter's third harmonic follows 1/Vc^2, through the units' output conductance F/Req, so the nominal filter gave -58.2 dB there against -66.6 dB at slow (scratch copies of the thd bench, no mismatch). With the CMFB matched, the row's five samples read -57.91 to -56.40 dB at codes 8 to 10, all third harmonic (thd bench at fast with temp -20, five samples, schematic), which leaves only 1.4 dB to the row before the drawn I2's 0.7 to 2.1 dB. Raising the unit's A at the same S is what helps, and wider quads raise K without moving S, because the replica is unchanged. We tried these, each with Rp shortened to keep the codes (thd bench at the cold fast point, schematic):

| quads | Rp (um) | worst of five samples (dB) | drift at fast (%) | what else moved |
|---|---|---|---|---|
| 12/4.5 | 107 | -56.40 | 1.18 | |
| 18/4.5 | 105 | -60.28 | | vc_wake 3.11 us at slow, from 1.5 times the gate load |
| 15/3.75 | 105 | -60.48 | 2.10, past the 2% row | flatness at fast 21.2 ns |
| 13.5/3.75 | 106 | -59.45 | 1.82 | flatness at fast 18.4 ns |

The quads are now 13.5/3.75 in two 6.75 um fingers, 1.35 times the replica's K on a little less gate area, and Rp is 106 um (104.7 um in rmos_in). A rises from about 12 to 16. The price is the wider quads' output conductance, which loads the summing nodes through the op-amps' bandwidth as it falls with temperature, so the drift at a fixed code at fast rose to 1.82% and the flatness at fast to 18.4 ns (drift and ac benches at fast, schematic). In the whole sign-off run the row reads -62.09 to -60.33 dB at codes 9 to 12, the drift 1.85% and the flatness 14.9 ns at fast, and with the DAC's common mode 50 mV below vcm the flatness at fast rose from 27.7 to 35.7 ns, which stays on the pending list (clean-clone CI run of efd54d2). An Rp 20% longer gave -61.6 dB at nominal (code 28), but slow would then have run past code 63.

## CI time

CI took 1861 to 1895 s on 8 cores before this work (clean-clone runs of commits 12b2b3b and c29be6e), about 200 core-minutes. The clean-clone run of efd54d2, with the matched CMFB and the ota bench's ten mismatch samples, took 888 s. The sign-off starts each row's runs in the order of the rows, eight at a time, and then reruns each planted fault's row at every corner, one fault after another.

**Every operating point of the whole filter costs about 1000 Newton iterations.** The first iteration meets a singular matrix at a node between vcgen's series core units (xdut.xvcgen.ma_2), and dynamic gmin stepping then takes about 1000 iterations, 7 s at tt and 9 to 10 s at slow (`op` with `rusage` on the ac bench's netlist). Matrix load is 5.7 s of the 6.7 s, so the cost follows the devices. vcgen holds 556 of the filter's 905 MOS devices, 371 of its 421 rppd resistors and 5376 of its 9142 equations (PSP103 adds seven internal nodes a device and r3_cmc four), so the string and its two 64-way muxes make about 60% of every iteration. A gminfactor of 100 or 1000 saved only 7 to 18% of the iterations, and optran and source stepping stopped on the same singular matrix. Nodesets taken from a converged operating point at the same corner and code let Newton converge directly, but nodesets from another corner or another code did not help, so they serve only a bench that solves the same circuit many times (the loop bench below). Every other bench pays the full operating point once for each code that it tries.

**The trim search took eight operating points, and the ac bench three more.** Each came after an `alterparam` and a `reset` that rebuilds the whole netlist (2.6 s). The search now steps by the secant between the nearest codes on either side of the target, extrapolates through its last two codes while one side is unknown, and picks the nearer code of the pair around the target, as the bisection did. It sets the code with `alter` on the bench's own trim sources, keeps every delay that it evaluated, and fails where the delay does not fall with the code (tests/test_trim_search.py, on a stand-in delay). The ac bench reads the code's neighbours from that record, and drift and model take the delay at a code that the search has tried. On the ac bench the code and every printed figure came out the same at tt, slow, fast and slow sample 3, which stops at code 63, in 3 to 5 operating points against 11 (scratch runs of the ac deck against the previous commit's).

**The model's planted fault stopped its bench instead of moving its figure.** model_quad_gates_swapped turns the sign of I4's input unit, so the transistors' delay at code 32 is -0.149 us, and the new search refuses a delay that does not fall with the code where the bisection had returned code 0 (clean-clone CI run of commit 2298838, fault model_quad_gates_swapped: the bench exited with the search's error, which is no catch). The model bench now judges the transistors at the model's own code when their search finds no trim, and says so on stderr. The fault then gives a delay error of 607% at tt (model bench on a patched scratch copy), and the clean filter 0.0028% as before.

**The noise analysis failed straight after the search's alter.** It stopped on an unconverged operating point with no data saved (noise bench, tt). The noise deck rebuilds its netlist at the code with `alterparam` and `reset` before the analysis, as the old search left it, and gives 555.6 uV rms as before.

**The loop bench solved the same operating point 21 times.** Each of its 20 ac sweeps and its kick transient solved the operating point from scratch. It is now a command bench (olegd/loopbench.py) that solves the operating point once in a first session, writes a nodeset for 200 nodes, and runs the sweeps and the transient in a second session, where each operating point converges in 29 iterations. A nodeset on every plain node did not converge, because holding both ends of a voltage source leaves its current undetermined, and one that kept vcgen's string took 8.7 s an operating point. The sweep figures agree with the old bench's within 2e-9 relative and the kick residue within 4e-4. The kick transient keeps its 2 ns step, because 5 ns moved the residue by 2%. cm_error comes from a bench of its own (loop_op, the operating point alone, 10 to 17 s), so its planted fault reruns only that bench.

**The loop bench ran past its 20 minutes at fast once vcgen's pf devices were widened.** Each operating point of its sweeps needed dynamic gmin stepping again, 25 s against 8 s, although its nodesets matched the solution to 1e-9 V (whole sign-off run of 7fe0187, and `op` on a copy of its deck). The nodesets now hold vcgen's string and muxes too, 739 nodes in place of 248, and every operating point at tt, slow and fast converges without gmin stepping; the margins came out the same as in that run at tt and slow, where it finished, and the kick residue within 0.3% (loop bench at each corner).

**Clock edges set the cost of the transients with the sequencer.** Each edge costs the whole filter about 40 time steps, three quarters of the wake and main benches' steps and most of the supply bench's. The clock now stops two cycles after ready in the wake and main benches, where the sequencer has nothing left to do, and the wake run ends at 12.1 us, 1.1 us after the 10 us that the row allows, so a settle up to the limit still has its final-value window after it. The main run ends at 16 us, after the output's crossings of the first full tone period after ready. In the supply bench the clock runs through the wake, eight cycles after ready and sixteen cycles in power-down.

**The supply bench's sleep window held one clock edge too many.** The 10 us window ended where the last falling clock edge began, so it held 80 rising edges and 79 falling ones, and the clock pin's mean current carried one edge's charge (18 nA of the 143 nA at tt). The window for the logic and its pins now holds sixteen whole clock cycles with every edge inside it, and the clock pin gives 11.6 nA at tt. The DAC tone still runs into the filter's pins in power-down, so those pins and the IP's supplies are averaged over one whole period of it, 10 to 20 us after the enable falls. Their currents there are within 0.3 nA of the same currents 20 us later at tt, and within 0.8 nA at fast, where the outputs' load is still settling (a 60 us run of the same deck). The earlier window reads the larger current of the two in every case.

**The THD and unit runs settled for three tone periods.** The start from the operating point dies away within one period, so both runs now store from 9.9 us and end at 30 us. THD over 10 to 30 us and over 30 to 50 us of one run agreed to 1e-5 dB at tt and at fast and -20 C over five samples, and the unit's hd3 and Req to 1e-6 dB. THD also runs at a 20 ns step, which moved it by 0.002 dB at tt and by 0.0001 dB at the worst cold fast sample against 10 ns.

The clean-clone CI run of commit 0b6c47e with an empty HOME took 937 s on 8 cores: 14 s for the build and tests, 761 s for bessel's rows, 143 s for its three planted faults and 13 s for integ2, with about 100 core-minutes in the run folders. Every row, corner and sample of the run before is still judged. The table gives each changed bench's figures in that run against the run of commit c29be6e (the datasheet's figures before this work), and the seconds of one run from its run folder's times. The seconds before are those of the clean-clone run of main that took 1891 s, except the unit bench's, which is a `signoff sim` at tt. The supply bench's sleep current at tt is from `signoff sim` at tt, before and after, because its row judges fast alone.

| bench | figure | corner | before | after | seconds before | seconds after |
|---|---|---|---|---|---|---|
| ac | delay_us, delay_dev_ns, dc_gain_db | tt | 0.7528, 4.051, 0.00572 | 0.7528, 4.051, 0.00572 | 100 to 122 | 27 to 45 |
| ac | delay_us, delay_dev_ns, dc_gain_db | slow | 0.7517, 6.627, 0.03824 | 0.7517, 6.627, 0.03824 | 100 to 122 | 36 to 52 |
| ac | delay_us, delay_dev_ns, dc_gain_db | fast | 0.749, 8.335, -0.04742 | 0.749, 8.335, -0.04742 | 100 to 122 | 23 to 42 |
| ac | delay_us, ten samples | tt | 0.7473 to 0.7531 | 0.7473 to 0.7531 | | |
| ac | delay_us, ten samples each | slow, fast | 0.7471 to 0.7581 | 0.7471 to 0.7581 | | |
| ac | code_wanted sigma, ten samples | slow, fast | 3.148, 2.141 | 3.148, 2.141 | | |
| ac | dc_gain_db, DAC common mode 50 mV off vcm | all three | -0.145 to 0.1625 | -0.145 to 0.1625 | | |
| thd | thd_db | tt, slow, fast | -64.52, -67.67, -64.87 | -64.52, -67.67, -64.87 | 139 to 191 | 54 to 74 |
| thd | thd_db, five samples | tt | -65.61 to -59.06 | -65.61 to -59.06 | | |
| thd | thd_db, five samples at -20 C | fast | -61.19 to -55.03 | -61.19 to -55.03 | | |
| wake | settle_us | tt, slow, fast | 3.616, 3.648, 3.578 | 3.616, 3.648, 3.578 | 337 to 349 | 160 to 175 |
| wake | ready_after_settle_us | tt, slow, fast | 2.323, 2.29, 2.36 | 2.323, 2.29, 2.36 | | |
| main | delay_us | tt, slow, fast | 0.7522, 0.7518, 0.7476 | 0.7522, 0.7518, 0.7476 | 306 to 331 | 189 to 195 |
| supply | active_mw | tt | 4.967 | 4.967 | 875 | 599 |
| supply | sleep_ua | fast | 0.661 | 0.6582 | 875 | 612 |
| supply | sleep_ua | tt | 0.1433 | 0.1387 | | |
| loop | dm_pm_deg | tt, slow, fast | 86.37, 70.1, 86.79 | 86.37, 70.1, 86.79 | 248 to 268 | 159 to 165 |
| loop | cm_pm_deg | tt, slow, fast | 60.95, 66.61, 53.87 | 60.95, 66.61, 53.87 | | |
| loop | cm_kick_residual_pct | tt, slow, fast | 0.0006922, 0.0006626, 0.000539 | 0.0006922, 0.0006626, 0.0005392 | | |
| loop | cgm_gain_max_db | tt, slow, fast | -3.934, -4.113, -3.739 | -3.934, -4.113, -3.739 | | |
| loop | vcm_pm_deg | tt, slow, fast | 76.97, 81.7, 72.62 | 76.97, 81.7, 72.62 | | |
| loop_op | cm_error_mv (from the loop bench before) | tt, slow, fast | 2.893, 3.018, 2.925 | 2.893, 3.018, 2.925 | | 9 to 11 |
| drift | worst_pct | tt, slow, fast | 0.41, 0.556, 0.932 | 0.41, 0.556, 0.932 | up to 114 | 45 to 63 |
| model | delay_error_pct | tt, slow, fast | 0.0028, 0.0074, 0.0025 | 0.0028, 0.0074, 0.0025 | up to 131 | 71 to 81 |
| noise | out_uvrms | tt | 555.6 | 555.6 | | 40 |
| unit | hd3_db | tt | -57.79 | -57.79 | 87 | 43 |

The held-delay rows add twenty drift runs over mismatch at slow and fast, each a trim search and four AC runs, about two and a half minutes apiece. The whole sign-off of bessel took 1799 s for its rows and 205 s for its planted faults on 8 cores (run of commit 9d130e5), against 761 s and 143 s in the clean-clone run of 0b6c47e.

The supply bench is still the longest single run, about 10 minutes, and starts 39 s into the rows. About 70% of its steps fall in the wake, most of them at the clock edges that the sequencer needs to count to ready.
