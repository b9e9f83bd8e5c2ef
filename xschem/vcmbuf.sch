v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage follower for vcm, NMOS output stage sinks the replica current} 0 -760 0 0 0.4 0.4 {}
T {PMOS devices are drawn in 10 um fingers (ng = w / 10u), so junction areas follow the finger count} 0 -710 0 0 0.22 0.22 {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=inn}
C {opin.sym} -560 -520 0 0 {name=p3 lab=out}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=ibn}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=pwr_on}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=pwr_on_b}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=vss}

T {bias diode, 10 uA from ibn} -100 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -560 0 0 {name=M1 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -560 0 0 {name=l2 lab=ibn}
C {lab_pin.sym} 20 -530 0 1 {name=l3 lab=ibn}
C {lab_pin.sym} 20 -560 0 1 {name=l4 lab=vdd}

T {tail, 10 uA} 160 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -560 0 0 {name=M2 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -590 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -560 0 0 {name=l6 lab=ibn}
C {lab_pin.sym} 220 -530 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 -560 0 1 {name=l8 lab=vdd}

T {input pair 80/4, wells at the tail. 320 um2 a device for a few tenths of a mV of offset sigma. With the wells at vdd
the operating point at slow failed gmin and source stepping at some codes} 160 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -360 0 0 {name=M3 l=4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -390 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 180 -360 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 220 -330 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 220 -360 0 1 {name=l12 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -360 0 0 {name=M4 l=4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -390 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 380 -360 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 420 -330 0 1 {name=l15 lab=d2}
C {lab_pin.sym} 420 -360 0 1 {name=l16 lab=tail}

T {mirror load 5/5 over 77 kOhm, diode on the inn side so that d1 drives the output. The 0.4 V across each resistor
cuts the load's gm to about 8 uS, a tenth of the pair's, for 0.2 mV of offset sigma with 1.4 V at d2} 160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -160 0 0 {name=M5 l=5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -190 0 1 {name=l17 lab=d1}
C {lab_pin.sym} 180 -160 0 0 {name=l18 lab=d2}
C {lab_pin.sym} 220 -130 0 1 {name=l19 lab=s5}
C {lab_pin.sym} 220 -160 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -160 0 0 {name=M6 l=5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l21 lab=d2}
C {lab_pin.sym} 380 -160 0 0 {name=l22 lab=d2}
C {lab_pin.sym} 420 -130 0 1 {name=l23 lab=s6}
C {sg13g2_pr/rppd.sym} 220 -40 0 0 {name=R5 w=1e-6 l=300e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -70 0 1 {name=l63 lab=s5}
C {lab_pin.sym} 220 -10 0 1 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 420 -40 0 0 {name=R6 w=1e-6 l=300e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -70 0 1 {name=l65 lab=s6}
C {lab_pin.sym} 420 -10 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 420 -160 0 1 {name=l24 lab=vss}

T {output sink 24/2, ng=4, 39 uA at tt and 50 uA at fast; its gate sets d1,
which leaves M5 0.13 V above saturation at fast} 560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -160 0 0 {name=M7 l=2u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l25 lab=out}
C {lab_pin.sym} 580 -160 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 620 -130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 -160 0 1 {name=l28 lab=vss}

T {standing pull-up, 10 uA, keeps M7 on with no replica current} 560 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -560 0 0 {name=M8 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -590 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 580 -560 0 0 {name=l30 lab=ibn}
C {lab_pin.sym} 620 -530 0 1 {name=l31 lab=out}
C {lab_pin.sym} 620 -560 0 1 {name=l32 lab=vdd}

T {Miller 5.4 pF with 12.4 kOhm zero-nulling resistor. The load's low gm puts the mirror pole near
the crossing, so the Miller cap is large: 40 by 40 um left 51 deg at fast} 760 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -360 0 0 {name=R1 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -390 0 1 {name=l33 lab=d1}
C {lab_pin.sym} 800 -330 0 1 {name=l34 lab=zc}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=C1 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 1 {name=l35 lab=zc}
C {lab_pin.sym} 800 -170 0 1 {name=l36 lab=out}

T {power-down: bias to vdd, tail, d1, d2 and out to vss} 1000 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -560 0 0 {name=M9 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -590 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1080 -560 0 0 {name=l38 lab=pwr_on}
C {lab_pin.sym} 1120 -530 0 1 {name=l39 lab=ibn}
C {lab_pin.sym} 1120 -560 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -360 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -390 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 980 -360 0 0 {name=l42 lab=pwr_on_b}
C {lab_pin.sym} 1020 -330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 -360 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 -360 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -390 0 1 {name=l45 lab=d1}
C {lab_pin.sym} 1130 -360 0 0 {name=l46 lab=pwr_on_b}
C {lab_pin.sym} 1170 -330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1170 -360 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -360 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -390 0 1 {name=l49 lab=d2}
C {lab_pin.sym} 1280 -360 0 0 {name=l50 lab=pwr_on_b}
C {lab_pin.sym} 1320 -330 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1320 -360 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 -360 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 -390 0 1 {name=l53 lab=out}
C {lab_pin.sym} 1430 -360 0 0 {name=l54 lab=pwr_on_b}
C {lab_pin.sym} 1470 -330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1470 -360 0 1 {name=l56 lab=vss}

T {wire load} 1000 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -160 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 -190 0 1 {name=l57 lab=d1}
C {lab_pin.sym} 1000 -130 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1150 -160 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1150 -190 0 1 {name=l59 lab=out}
C {lab_pin.sym} 1150 -130 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -160 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 -190 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 1300 -130 0 1 {name=l62 lab=vss}
