v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vc generator: constant-gm core, replica-held sum, code-set difference} 0 -960 0 0 0.4 0.4 {}
T {PMOS devices are drawn in 10 um fingers (ng = w / 10u), so junction areas follow the finger count} 0 -910 0 0 0.22 0.22 {}
T {The core sets I = 1 / (2 K Rd^2) with a quad-type device and the string's own rppd units, so the replica's overdrive
and the string's Vc both go as 1 / (K Rd) and the unit's Req as Rp Rd / Rstring, free of mobility and threshold.
vc1, vc2 = r - I x (tap depth), so their sum is fixed by the replica at every code} 0 -900 0 0 0.22 0.22 {}
C {ipin.sym} -700 -800 0 0 {name=p1 lab=b0}
C {ipin.sym} -700 -770 0 0 {name=p2 lab=b1}
C {ipin.sym} -700 -740 0 0 {name=p3 lab=b2}
C {ipin.sym} -700 -710 0 0 {name=p4 lab=b3}
C {ipin.sym} -700 -680 0 0 {name=p5 lab=b4}
C {ipin.sym} -700 -650 0 0 {name=p6 lab=b5}
C {ipin.sym} -700 -620 0 0 {name=p7 lab=b0n}
C {ipin.sym} -700 -590 0 0 {name=p8 lab=b1n}
C {ipin.sym} -700 -560 0 0 {name=p9 lab=b2n}
C {ipin.sym} -700 -530 0 0 {name=p10 lab=b3n}
C {ipin.sym} -700 -500 0 0 {name=p11 lab=b4n}
C {ipin.sym} -700 -470 0 0 {name=p12 lab=b5n}
C {iopin.sym} -700 -380 0 0 {name=p15 lab=vcmb}
C {ipin.sym} -700 -350 0 0 {name=p16 lab=fast_charge}
C {ipin.sym} -700 -320 0 0 {name=p17 lab=fast_charge_b}
C {ipin.sym} -700 -290 0 0 {name=p18 lab=pwr_on}
C {ipin.sym} -700 -260 0 0 {name=p19 lab=pwr_on_b}
C {opin.sym} -660 -230 0 0 {name=p20 lab=vc1}
C {opin.sym} -660 -200 0 0 {name=p21 lab=vc2}
C {iopin.sym} -700 -170 0 0 {name=p22 lab=vdd}
C {iopin.sym} -700 -140 0 0 {name=p23 lab=vss}
T {core loop, gd (mirror output) to g (diode), joined one level up where the loop bench breaks it} -700 -90 0 0 0.2 0.2 {}
C {iopin.sym} -700 -60 0 0 {name=p24 lab=gd}
C {iopin.sym} -700 -30 0 0 {name=p25 lab=g}
C {iopin.sym} -700 0 0 0 {name=p26 lab=icore}

T {constant-gm core in MA's own 1.3/4.5 units, four in series and thirty fingers wide: the series units buy area at
the same overdrive (0.5 V, where MA's K follows the quads' over temperature) and the fingers carry 52.5 uA, so that
the threshold spread of MA against MB gives about 0.24% of Vc. MB is four times MA over Rd (55 string units, 5.3 kOhm)} -100 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -1300 0 0 {name=MA1 l=4.5u w=39u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1330 0 1 {name=l1 lab=g}
C {lab_pin.sym} -20 -1300 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 -1270 0 1 {name=l3 lab=ma_1}
C {lab_pin.sym} 20 -1300 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 110 -1300 0 0 {name=MA2 l=4.5u w=39u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 130 -1330 0 1 {name=l5 lab=ma_1}
C {lab_pin.sym} 90 -1300 0 0 {name=l6 lab=g}
C {lab_pin.sym} 130 -1270 0 1 {name=l7 lab=ma_2}
C {lab_pin.sym} 130 -1300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -1300 0 0 {name=MA3 l=4.5u w=39u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -1330 0 1 {name=l9 lab=ma_2}
C {lab_pin.sym} 200 -1300 0 0 {name=l10 lab=g}
C {lab_pin.sym} 240 -1270 0 1 {name=l11 lab=ma_3}
C {lab_pin.sym} 240 -1300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 -1300 0 0 {name=MA4 l=4.5u w=39u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 350 -1330 0 1 {name=l13 lab=ma_3}
C {lab_pin.sym} 310 -1300 0 0 {name=l14 lab=g}
C {lab_pin.sym} 350 -1270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 350 -1300 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -1300 0 0 {name=MB1 l=4.5u w=156u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -1330 0 1 {name=l17 lab=pb}
C {lab_pin.sym} 480 -1300 0 0 {name=l18 lab=g}
C {lab_pin.sym} 520 -1270 0 1 {name=l19 lab=mb_1}
C {lab_pin.sym} 520 -1300 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 610 -1300 0 0 {name=MB2 l=4.5u w=156u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 630 -1330 0 1 {name=l21 lab=mb_1}
C {lab_pin.sym} 590 -1300 0 0 {name=l22 lab=g}
C {lab_pin.sym} 630 -1270 0 1 {name=l23 lab=mb_2}
C {lab_pin.sym} 630 -1300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -1300 0 0 {name=MB3 l=4.5u w=156u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -1330 0 1 {name=l25 lab=mb_2}
C {lab_pin.sym} 700 -1300 0 0 {name=l26 lab=g}
C {lab_pin.sym} 740 -1270 0 1 {name=l27 lab=mb_3}
C {lab_pin.sym} 740 -1300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 830 -1300 0 0 {name=MB4 l=4.5u w=156u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 850 -1330 0 1 {name=l29 lab=mb_3}
C {lab_pin.sym} 810 -1300 0 0 {name=l30 lab=g}
C {lab_pin.sym} 850 -1270 0 1 {name=l31 lab=sb}
C {lab_pin.sym} 850 -1300 0 1 {name=l32 lab=vss}
T {core mirror 120/10, 0.45 V of overdrive at 52.5 uA: its own gate, so that it can run well above the feeds'
overdrive, which the replica node's headroom caps near 0.25 V. A millivolt between MPA and MPB moves Vc by 1.2%} -100 -1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1100 0 0 {name=MPA l=10u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1130 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 -1100 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 20 -1070 0 1 {name=l35 lab=pb}
C {lab_pin.sym} 20 -1100 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -1100 0 0 {name=MPB l=10u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1130 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 180 -1100 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 220 -1070 0 1 {name=l39 lab=gd}
C {lab_pin.sym} 220 -1100 0 1 {name=l40 lab=vdd}
T {string and feed sinks, away from the core's gate: MPC copies the core at MPA's density into the diode MND,
and MSK and MNF mirror MND. The three are 50 um long at about 0.7 V of overdrive, so that a millivolt is 0.3% and
their area is cheap; their common error moves the string and the replica feed together, which the mean does not see} 400 -1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -1100 0 0 {name=MPC l=10u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -1130 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 480 -1100 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 520 -1070 0 1 {name=l43 lab=nd}
C {lab_pin.sym} 520 -1100 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -1100 0 0 {name=MND l=50u w=30u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -1130 0 1 {name=l45 lab=nd}
C {lab_pin.sym} 680 -1100 0 0 {name=l46 lab=nd}
C {lab_pin.sym} 720 -1070 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 -1100 0 1 {name=l48 lab=vss}
T {string sink 13.4 uA, trimmed so that Vc at code 32 is 0.3245 V at tt} 900 -1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -1100 0 0 {name=MSK l=50u w=15.95u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -1130 0 1 {name=l49 lab=bot}
C {lab_pin.sym} 880 -1100 0 0 {name=l50 lab=nd}
C {lab_pin.sym} 920 -1070 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 920 -1100 0 1 {name=l52 lab=vss}
T {feed reference: MNF sinks the diode MPF (28 uA), whose gate pf sets the replica feed, the follower loads
and the boosts. The pf devices are drawn wide for a low saturation voltage: at ss devices, low passives and 85 C
the feed carries 65 uA and r leaves it 0.22 V at 3.0 V, against a saturation voltage of 0.20 V} -100 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -860 0 0 {name=MNF l=50u w=32.4u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -890 0 1 {name=l53 lab=pf}
C {lab_pin.sym} 280 -860 0 0 {name=l54 lab=nd}
C {lab_pin.sym} 320 -830 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 -860 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -860 0 0 {name=MPF l=10u w=800u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -890 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 480 -860 0 0 {name=l58 lab=pf}
C {lab_pin.sym} 520 -830 0 1 {name=l59 lab=pf}
C {lab_pin.sym} 520 -860 0 1 {name=l60 lab=vdd}
T {replica feed, 44.8 uA: 13.4 uA for the string, the rest for the replica; 1280/10 at MPF's density} 700 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -860 0 0 {name=M3 l=10u w=1280u ng=128 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -890 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 780 -860 0 0 {name=l62 lab=pf}
C {lab_pin.sym} 820 -830 0 1 {name=l63 lab=r}
C {lab_pin.sym} 820 -860 0 1 {name=l64 lab=vdd}
T {follower loads, 7 uA each, 200/10 at MPF's density} 1000 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -860 0 0 {name=M4 l=10u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -890 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 980 -860 0 0 {name=l66 lab=pf}
C {lab_pin.sym} 1020 -830 0 1 {name=l67 lab=vc1}
C {lab_pin.sym} 1020 -860 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -860 0 0 {name=M5 l=10u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -890 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1180 -860 0 0 {name=l70 lab=pf}
C {lab_pin.sym} 1220 -830 0 1 {name=l71 lab=vc2}
C {lab_pin.sym} 1220 -860 0 1 {name=l72 lab=vdd}
T {fast-charge boost, 28 uA each while pgb follows pf, as MPF} 1400 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -860 0 0 {name=M6 l=10u w=800u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -890 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1380 -860 0 0 {name=l74 lab=pgb}
C {lab_pin.sym} 1420 -830 0 1 {name=l75 lab=vc1}
C {lab_pin.sym} 1420 -860 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -860 0 0 {name=M7 l=10u w=800u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -890 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1580 -860 0 0 {name=l78 lab=pgb}
C {lab_pin.sym} 1620 -830 0 1 {name=l79 lab=vc2}
C {lab_pin.sym} 1620 -860 0 1 {name=l80 lab=vdd}
T {boost gate switch, pgb to pf during fast_charge, else to vdd} 1400 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -680 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -710 0 1 {name=l81 lab=pf}
C {lab_pin.sym} 1380 -680 0 0 {name=l82 lab=fast_charge}
C {lab_pin.sym} 1420 -650 0 1 {name=l83 lab=pgb}
C {lab_pin.sym} 1420 -680 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -680 0 0 {name=M9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -710 0 1 {name=l85 lab=pf}
C {lab_pin.sym} 1580 -680 0 0 {name=l86 lab=fast_charge_b}
C {lab_pin.sym} 1620 -650 0 1 {name=l87 lab=pgb}
C {lab_pin.sym} 1620 -680 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -680 0 0 {name=M10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -710 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1780 -680 0 0 {name=l90 lab=fast_charge}
C {lab_pin.sym} 1820 -650 0 1 {name=l91 lab=pgb}
C {lab_pin.sym} 1820 -680 0 1 {name=l92 lab=vdd}
T {replica of a quad device in four series units of 48/4.5 (ng=8, the quads' 6 um fingers): the W/L of a 12/4.5
device at 16 times its area, so that its threshold spread gives about 0.26 mV of the mean. The quads are 13.5/3.75,
so they run at 1.35 times the replica's K at the same overdrive, which raises the unit's A rather than lowering S} -100 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -520 0 0 {name=M141 l=4.5u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -550 0 1 {name=l93 lab=r}
C {lab_pin.sym} -20 -520 0 0 {name=l94 lab=r}
C {lab_pin.sym} 20 -490 0 1 {name=l95 lab=m14_1}
C {lab_pin.sym} 20 -520 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 110 -520 0 0 {name=M142 l=4.5u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 130 -550 0 1 {name=l97 lab=m14_1}
C {lab_pin.sym} 90 -520 0 0 {name=l98 lab=r}
C {lab_pin.sym} 130 -490 0 1 {name=l99 lab=m14_2}
C {lab_pin.sym} 130 -520 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -520 0 0 {name=M143 l=4.5u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -550 0 1 {name=l101 lab=m14_2}
C {lab_pin.sym} 200 -520 0 0 {name=l102 lab=r}
C {lab_pin.sym} 240 -490 0 1 {name=l103 lab=m14_3}
C {lab_pin.sym} 240 -520 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 -520 0 0 {name=M144 l=4.5u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 350 -550 0 1 {name=l105 lab=m14_3}
C {lab_pin.sym} 310 -520 0 0 {name=l106 lab=r}
C {lab_pin.sym} 350 -490 0 1 {name=l107 lab=vcmb}
C {lab_pin.sym} 350 -520 0 1 {name=l108 lab=vss}
T {level diode 120/6, own well, at the followers' current density for the string's 13.4 uA} 500 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -520 0 0 {name=M11 l=6u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -550 0 1 {name=l109 lab=r}
C {lab_pin.sym} 580 -520 0 0 {name=l110 lab=top}
C {lab_pin.sym} 620 -490 0 1 {name=l111 lab=top}
C {lab_pin.sym} 620 -520 0 1 {name=l112 lab=r}
T {followers 60/6, own wells: 360 um2 each, so that their offsets give 0.07% of Vc} 800 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -520 0 0 {name=M12 l=6u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -550 0 1 {name=l113 lab=vc1}
C {lab_pin.sym} 880 -520 0 0 {name=l114 lab=t1}
C {lab_pin.sym} 920 -490 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 920 -520 0 1 {name=l116 lab=vc1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -520 0 0 {name=M13 l=6u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -550 0 1 {name=l117 lab=vc2}
C {lab_pin.sym} 1080 -520 0 0 {name=l118 lab=t2}
C {lab_pin.sym} 1120 -490 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1120 -520 0 1 {name=l120 lab=vc2}
T {string and muxes, sunk at the bottom by MSK; the core's Rd is in the same cell} 100 -300 0 0 0.2 0.2 {}
C {vcgen_string.sym} 200 -120 0 0 {name=x1}
C {lab_pin.sym} 300 -200 0 1 {name=l121 lab=top}
C {lab_pin.sym} 300 -160 0 1 {name=l122 lab=t1}
C {lab_pin.sym} 300 -120 0 1 {name=l123 lab=t2}
C {lab_pin.sym} 300 -80 0 1 {name=l124 lab=bot}
C {lab_pin.sym} 300 -40 0 1 {name=l125 lab=sb}
C {lab_pin.sym} 100 -250 0 0 {name=l126 lab=b0}
C {lab_pin.sym} 100 -230 0 0 {name=l127 lab=b1}
C {lab_pin.sym} 100 -210 0 0 {name=l128 lab=b2}
C {lab_pin.sym} 100 -190 0 0 {name=l129 lab=b3}
C {lab_pin.sym} 100 -170 0 0 {name=l130 lab=b4}
C {lab_pin.sym} 100 -150 0 0 {name=l131 lab=b5}
C {lab_pin.sym} 100 -130 0 0 {name=l132 lab=b0n}
C {lab_pin.sym} 100 -110 0 0 {name=l133 lab=b1n}
C {lab_pin.sym} 100 -90 0 0 {name=l134 lab=b2n}
C {lab_pin.sym} 100 -70 0 0 {name=l135 lab=b3n}
C {lab_pin.sym} 100 -50 0 0 {name=l136 lab=b4n}
C {lab_pin.sym} 100 -30 0 0 {name=l137 lab=b5n}
C {lab_pin.sym} 200 -280 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 200 40 0 1 {name=l139 lab=vss}
T {start-up: MS1 pulls su high while the core is off, MS3 then pulls pb down, so that the mirror feeds g;
once g rises MS2 holds su low and MS3 leaks a few nA} -100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MS1 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l141 lab=pwr_on_b}
C {lab_pin.sym} 20 190 0 1 {name=l142 lab=su}
C {lab_pin.sym} 20 160 0 1 {name=l143 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=MS2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l144 lab=su}
C {lab_pin.sym} 180 160 0 0 {name=l145 lab=g}
C {lab_pin.sym} 220 190 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 220 160 0 1 {name=l147 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 160 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l148 lab=pb}
C {lab_pin.sym} 380 160 0 0 {name=l149 lab=su}
C {lab_pin.sym} 420 190 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 420 160 0 1 {name=l151 lab=vss}
T {power-down clamps, pb and pf to vdd and the rest to vss} 700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 160 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l152 lab=vc1}
C {lab_pin.sym} 680 160 0 0 {name=l153 lab=pwr_on_b}
C {lab_pin.sym} 720 190 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 720 160 0 1 {name=l155 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 160 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 870 130 0 1 {name=l156 lab=vc2}
C {lab_pin.sym} 830 160 0 0 {name=l157 lab=pwr_on_b}
C {lab_pin.sym} 870 190 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 870 160 0 1 {name=l159 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 160 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 1 {name=l160 lab=r}
C {lab_pin.sym} 980 160 0 0 {name=l161 lab=pwr_on_b}
C {lab_pin.sym} 1020 190 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1020 160 0 1 {name=l163 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 160 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 130 0 1 {name=l164 lab=bot}
C {lab_pin.sym} 1130 160 0 0 {name=l165 lab=pwr_on_b}
C {lab_pin.sym} 1170 190 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 1170 160 0 1 {name=l167 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 160 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l168 lab=g}
C {lab_pin.sym} 1280 160 0 0 {name=l169 lab=pwr_on_b}
C {lab_pin.sym} 1320 190 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1320 160 0 1 {name=l171 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 160 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 130 0 1 {name=l172 lab=su}
C {lab_pin.sym} 1430 160 0 0 {name=l173 lab=pwr_on_b}
C {lab_pin.sym} 1470 190 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 1470 160 0 1 {name=l175 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 160 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l176 lab=nd}
C {lab_pin.sym} 1580 160 0 0 {name=l177 lab=pwr_on_b}
C {lab_pin.sym} 1620 190 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1620 160 0 1 {name=l179 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 160 0 0 {name=M2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 130 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} 1730 160 0 0 {name=l181 lab=pwr_on}
C {lab_pin.sym} 1770 190 0 1 {name=l182 lab=pb}
C {lab_pin.sym} 1770 160 0 1 {name=l183 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 160 0 0 {name=M21 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 130 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 1880 160 0 0 {name=l185 lab=pwr_on}
C {lab_pin.sym} 1920 190 0 1 {name=l186 lab=pf}
C {lab_pin.sym} 1920 160 0 1 {name=l187 lab=vdd}
T {wire load} 700 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 340 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 700 310 0 1 {name=l188 lab=r}
C {lab_pin.sym} 700 370 0 1 {name=l189 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 850 340 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 850 310 0 1 {name=l190 lab=t1}
C {lab_pin.sym} 850 370 0 1 {name=l191 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 340 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1000 310 0 1 {name=l192 lab=t2}
C {lab_pin.sym} 1000 370 0 1 {name=l193 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1150 340 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1150 310 0 1 {name=l194 lab=top}
C {lab_pin.sym} 1150 370 0 1 {name=l195 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 340 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 310 0 1 {name=l196 lab=vcmb}
C {lab_pin.sym} 1300 370 0 1 {name=l197 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1450 340 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1450 310 0 1 {name=l198 lab=pb}
C {lab_pin.sym} 1450 370 0 1 {name=l199 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 340 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 310 0 1 {name=l200 lab=g}
C {lab_pin.sym} 1600 370 0 1 {name=l201 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1750 340 0 0 {name=C8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1750 310 0 1 {name=l202 lab=pf}
C {lab_pin.sym} 1750 370 0 1 {name=l203 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 340 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 310 0 1 {name=l204 lab=nd}
C {lab_pin.sym} 1900 370 0 1 {name=l205 lab=vss}
T {fast charge of nd and pf: each pair below is a small copy of a feed stage, held on by the core itself,
that turns a driver on while its node is short of the copy's level and lets go just short of the final value.
The copies stay biased while pwr_on is high (7 uA), because switching their gates off at the end of fast_charge
kicks nd by 15 mV; only the drivers are switched} -100 460 0 0 0.2 0.2 {}
T {MRC is a sixth of MPC; MRD 4% wider than a sixth of MND, so that y falls just before nd is home} -100 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 620 0 0 {name=MRC l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=lwMRCd lab=vdd}
C {lab_pin.sym} -20 620 0 0 {name=lwMRCg lab=pb}
C {lab_pin.sym} 20 650 0 1 {name=lwMRCs lab=y}
C {lab_pin.sym} 20 620 0 1 {name=lwMRCb lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 620 0 0 {name=MRD l=50u w=5.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 590 0 1 {name=lwMRDd lab=y}
C {lab_pin.sym} 180 620 0 0 {name=lwMRDg lab=nd}
C {lab_pin.sym} 220 650 0 1 {name=lwMRDs lab=vss}
C {lab_pin.sym} 220 620 0 1 {name=lwMRDb lab=vss}
T {nd pull-up, about 150 uA at the start} 400 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 620 0 0 {name=MRU l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 590 0 1 {name=lwMRUd lab=usw}
C {lab_pin.sym} 380 620 0 0 {name=lwMRUg lab=y}
C {lab_pin.sym} 420 650 0 1 {name=lwMRUs lab=nd}
C {lab_pin.sym} 420 620 0 1 {name=lwMRUb lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 620 0 0 {name=MRW l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 590 0 1 {name=lwMRWd lab=vdd}
C {lab_pin.sym} 580 620 0 0 {name=lwMRWg lab=fast_charge_b}
C {lab_pin.sym} 620 650 0 1 {name=lwMRWs lab=usw}
C {lab_pin.sym} 620 620 0 1 {name=lwMRWb lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 620 0 0 {name=MRY l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 590 0 1 {name=lwMRYd lab=y}
C {lab_pin.sym} 780 620 0 0 {name=lwMRYg lab=pwr_on_b}
C {lab_pin.sym} 820 650 0 1 {name=lwMRYs lab=vss}
C {lab_pin.sym} 820 620 0 1 {name=lwMRYb lab=vss}
T {MQF is a tenth of MPF; MQN 4% narrower than a tenth of MNF, so that x rises just before pf is home} -100 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 820 0 0 {name=MQF l=10u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=lwMQFd lab=vdd}
C {lab_pin.sym} -20 820 0 0 {name=lwMQFg lab=pf}
C {lab_pin.sym} 20 850 0 1 {name=lwMQFs lab=x}
C {lab_pin.sym} 20 820 0 1 {name=lwMQFb lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 820 0 0 {name=MQN l=50u w=3.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 790 0 1 {name=lwMQNd lab=x}
C {lab_pin.sym} 180 820 0 0 {name=lwMQNg lab=nd}
C {lab_pin.sym} 220 850 0 1 {name=lwMQNs lab=vss}
C {lab_pin.sym} 220 820 0 1 {name=lwMQNb lab=vss}
T {pf pull-down, a few hundred uA at the start} 400 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 820 0 0 {name=MQD l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 790 0 1 {name=lwMQDd lab=pf}
C {lab_pin.sym} 380 820 0 0 {name=lwMQDg lab=x}
C {lab_pin.sym} 420 850 0 1 {name=lwMQDs lab=dsw}
C {lab_pin.sym} 420 820 0 1 {name=lwMQDb lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 820 0 0 {name=MQW l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 790 0 1 {name=lwMQWd lab=dsw}
C {lab_pin.sym} 580 820 0 0 {name=lwMQWg lab=fast_charge}
C {lab_pin.sym} 620 850 0 1 {name=lwMQWs lab=vss}
C {lab_pin.sym} 620 820 0 1 {name=lwMQWb lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 820 0 0 {name=MQX l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 790 0 1 {name=lwMQXd lab=vdd}
C {lab_pin.sym} 780 820 0 0 {name=lwMQXg lab=pwr_on}
C {lab_pin.sym} 820 850 0 1 {name=lwMQXs lab=x}
C {lab_pin.sym} 820 820 0 1 {name=lwMQXb lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1000 620 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 590 0 1 {name=lwc10a lab=y}
C {lab_pin.sym} 1000 650 0 1 {name=lwc10b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1150 620 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1150 590 0 1 {name=lwc11a lab=x}
C {lab_pin.sym} 1150 650 0 1 {name=lwc11b lab=vss}

T {op-amp bias from the core, 20/10 at MPA's density (8.3 uA at tt): the op-amps' bandwidth then follows
1 / (K Rd) over temperature, as the units' conductance does, so the summing-node loading holds the delay} 2300 -1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -1100 0 0 {name=MPO l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -1130 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 2380 -1100 0 0 {name=l207 lab=pb}
C {lab_pin.sym} 2420 -1070 0 1 {name=l208 lab=icore}
C {lab_pin.sym} 2420 -1100 0 1 {name=l209 lab=vdd}
