v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror: the reference current for vcmbuf, the core's copy for the op-amps, 10 uA a line} 0 -560 0 0 0.4 0.4 {}
T {NMOS devices use ng=2 for the mirror (shared drain, junction area from the kit's finger formula) and ng=1 for switches} 0 -510 0 0 0.22 0.22 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=ibias}
C {iopin.sym} -600 -440 0 0 {name=p15 lab=icore}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=pwr_on}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=pwr_on_b}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=fast_charge}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=fast_charge_b}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=ibn0}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=ibn1}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=ibn2}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=ibn3}
C {iopin.sym} -600 40 0 0 {name=p12 lab=ibn4}
C {iopin.sym} -600 80 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 120 0 0 {name=p14 lab=vss}

T {input switch, opens ibias in power-down} -80 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=pwr_on}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=nd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}

T {reference diode, 10/4, long L for output resistance} -80 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M2 l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=nd}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=nd}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}

T {gate filter, 100 kOhm and 2 pF, about 250 ns with the mirror gates} 200 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R1 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 1 {name=l9 lab=nd}
C {lab_pin.sym} 300 -270 0 1 {name=l10 lab=ng}
C {sg13g2_pr/cap_cmim.sym} 500 -300 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -330 0 1 {name=l11 lab=ng}
C {lab_pin.sym} 500 -270 0 1 {name=l12 lab=vss}

T {fast-charge short across the filter resistor, NMOS only because nd sits near 1 V (fast_charge_b is not needed here)} 200 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l13 lab=nd}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=fast_charge}
C {lab_pin.sym} 320 -70 0 1 {name=l15 lab=ng}
C {lab_pin.sym} 320 -100 0 1 {name=l16 lab=vss}

T {power-down clamps, nd and ng to vss} 600 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l17 lab=nd}
C {lab_pin.sym} 680 -100 0 0 {name=l18 lab=pwr_on_b}
C {lab_pin.sym} 720 -70 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 720 -100 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l21 lab=ng}
C {lab_pin.sym} 880 -100 0 0 {name=l22 lab=pwr_on_b}
C {lab_pin.sym} 920 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 920 -100 0 1 {name=l24 lab=vss}

T {op-amp lines, 24/10 on the core's line (1.2 times its diode); 10 um long, so that 3.0 to 3.6 V moves them by 0.4%} 0 80 0 0 0.2 0.2 {}
T {vcmbuf line, a copy of the reference diode (10/4, ng=2)} 1100 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M10 l=10u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l30 lab=ibn0}
C {lab_pin.sym} -20 200 0 0 {name=l31 lab=ngc}
C {lab_pin.sym} 20 230 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l33 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M11 l=10u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l34 lab=ibn1}
C {lab_pin.sym} 180 200 0 0 {name=l35 lab=ngc}
C {lab_pin.sym} 220 230 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l37 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M12 l=10u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l38 lab=ibn2}
C {lab_pin.sym} 380 200 0 0 {name=l39 lab=ngc}
C {lab_pin.sym} 420 230 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l41 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M13 l=10u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l42 lab=ibn3}
C {lab_pin.sym} 580 200 0 0 {name=l43 lab=ngc}
C {lab_pin.sym} 620 230 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l45 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M16 l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l54 lab=ibn4}
C {lab_pin.sym} 1180 200 0 0 {name=l55 lab=ng}
C {lab_pin.sym} 1220 230 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l57 lab=vss}

T {wire load} 1000 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -300 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 1 {name=l60 lab=ng}
C {lab_pin.sym} 1100 -270 0 1 {name=l61 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1250 -300 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1250 -330 0 1 {name=l62 lab=nd}
C {lab_pin.sym} 1250 -270 0 1 {name=l63 lab=vss}

T {core line: the op-amps' current follows vcgen's core, 1 / (K Rd), so that their bandwidth holds over temperature.
Switch, diode, gate filter, fast-charge short and clamps as on the reference line} 0 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=M1C l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l64 lab=icore}
C {lab_pin.sym} -20 560 0 0 {name=l65 lab=pwr_on}
C {lab_pin.sym} 20 590 0 1 {name=l66 lab=ndc}
C {lab_pin.sym} 20 560 0 1 {name=l67 lab=vss}
T {diode 20/10} 160 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 560 0 0 {name=M2C l=10u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l68 lab=ndc}
C {lab_pin.sym} 180 560 0 0 {name=l69 lab=ndc}
C {lab_pin.sym} 220 590 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 220 560 0 1 {name=l71 lab=vss}
C {sg13g2_pr/rppd.sym} 400 560 0 0 {name=R1C w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 530 0 1 {name=l72 lab=ndc}
C {lab_pin.sym} 400 590 0 1 {name=l73 lab=ngc}
C {sg13g2_pr/cap_cmim.sym} 600 560 0 0 {name=C4 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 600 530 0 1 {name=l74 lab=ngc}
C {lab_pin.sym} 600 590 0 1 {name=l75 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 560 0 0 {name=M3C l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l76 lab=ndc}
C {lab_pin.sym} 780 560 0 0 {name=l77 lab=fast_charge}
C {lab_pin.sym} 820 590 0 1 {name=l78 lab=ngc}
C {lab_pin.sym} 820 560 0 1 {name=l79 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 560 0 0 {name=M4C l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l80 lab=ndc}
C {lab_pin.sym} 980 560 0 0 {name=l81 lab=pwr_on_b}
C {lab_pin.sym} 1020 590 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1020 560 0 1 {name=l83 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 560 0 0 {name=M5C l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l84 lab=ngc}
C {lab_pin.sym} 1180 560 0 0 {name=l85 lab=pwr_on_b}
C {lab_pin.sym} 1220 590 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1220 560 0 1 {name=l87 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 560 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1400 530 0 1 {name=l88 lab=ngc}
C {lab_pin.sym} 1400 590 0 1 {name=l89 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1550 560 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1550 530 0 1 {name=l90 lab=ndc}
C {lab_pin.sym} 1550 590 0 1 {name=l91 lab=vss}
