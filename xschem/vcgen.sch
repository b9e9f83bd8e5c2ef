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

T {core mirror 40/4, 7 uA; long for output resistance, since the feeds below copy it at another Vds} -100 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -760 0 0 {name=MPA l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -790 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -760 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 -730 0 1 {name=l3 lab=pb}
C {lab_pin.sym} 20 -760 0 1 {name=l4 lab=vdd}

T {replica feed, 20 fingers, about 28 uA: 7 uA for the string, 21 uA for the replica} 120 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -760 0 0 {name=M3 l=4u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -790 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -760 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 220 -730 0 1 {name=l11 lab=r}
C {lab_pin.sym} 220 -760 0 1 {name=l12 lab=vdd}

T {follower loads, 7 uA each, 40/4 as the core mirror} 500 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -760 0 0 {name=M4 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -790 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -760 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 620 -730 0 1 {name=l15 lab=vc1}
C {lab_pin.sym} 620 -760 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -760 0 0 {name=M5 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -790 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 -760 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 820 -730 0 1 {name=l19 lab=vc2}
C {lab_pin.sym} 820 -760 0 1 {name=l20 lab=vdd}

T {fast-charge boost, 28 uA each while pgb follows pb} 1000 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -760 0 0 {name=M6 l=4u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -790 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 980 -760 0 0 {name=l22 lab=pgb}
C {lab_pin.sym} 1020 -730 0 1 {name=l23 lab=vc1}
C {lab_pin.sym} 1020 -760 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -760 0 0 {name=M7 l=4u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -790 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 -760 0 0 {name=l26 lab=pgb}
C {lab_pin.sym} 1220 -730 0 1 {name=l27 lab=vc2}
C {lab_pin.sym} 1220 -760 0 1 {name=l28 lab=vdd}

T {boost gate switch, pgb to pb during fast_charge, else to vdd} 1000 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -560 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -590 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 980 -560 0 0 {name=l30 lab=fast_charge}
C {lab_pin.sym} 1020 -530 0 1 {name=l31 lab=pgb}
C {lab_pin.sym} 1020 -560 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -560 0 0 {name=M9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -590 0 1 {name=l33 lab=pb}
C {lab_pin.sym} 1180 -560 0 0 {name=l34 lab=fast_charge_b}
C {lab_pin.sym} 1220 -530 0 1 {name=l35 lab=pgb}
C {lab_pin.sym} 1220 -560 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -560 0 0 {name=M10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -590 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1380 -560 0 0 {name=l38 lab=fast_charge}
C {lab_pin.sym} 1420 -530 0 1 {name=l39 lab=pgb}
C {lab_pin.sym} 1420 -560 0 1 {name=l40 lab=vdd}

T {replica of one quad device, 12/4.5, ng=2 as in rmos} 120 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -560 0 0 {name=M14 l=4.5u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -590 0 1 {name=l41 lab=r}
C {lab_pin.sym} 180 -560 0 0 {name=l42 lab=r}
C {lab_pin.sym} 220 -530 0 1 {name=l43 lab=vcmb}
C {lab_pin.sym} 220 -560 0 1 {name=l44 lab=vss}

T {level diode 20/2, own well, matched to the followers at 7 uA} 420 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -560 0 0 {name=M11 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -590 0 1 {name=l45 lab=r}
C {lab_pin.sym} 480 -560 0 0 {name=l46 lab=top}
C {lab_pin.sym} 520 -530 0 1 {name=l47 lab=top}
C {lab_pin.sym} 520 -560 0 1 {name=l48 lab=r}

T {followers 20/2, own wells} 620 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -360 0 0 {name=M12 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -390 0 1 {name=l49 lab=vc1}
C {lab_pin.sym} 680 -360 0 0 {name=l50 lab=t1}
C {lab_pin.sym} 720 -330 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 -360 0 1 {name=l52 lab=vc1}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -360 0 0 {name=M13 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -390 0 1 {name=l53 lab=vc2}
C {lab_pin.sym} 880 -360 0 0 {name=l54 lab=t2}
C {lab_pin.sym} 920 -330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 920 -360 0 1 {name=l56 lab=vc2}

T {string and muxes, sunk at the bottom by MSK; the core's Rd is in the same cell} 100 -300 0 0 0.2 0.2 {}
C {vcgen_string.sym} 200 -120 0 0 {name=x1}
C {lab_pin.sym} 300 -200 0 1 {name=l60 lab=top}
C {lab_pin.sym} 300 -160 0 1 {name=l61 lab=t1}
C {lab_pin.sym} 300 -120 0 1 {name=l62 lab=t2}
C {lab_pin.sym} 300 -80 0 1 {name=l63 lab=bot}
C {lab_pin.sym} 300 -40 0 1 {name=l59 lab=sb}
C {lab_pin.sym} 100 -250 0 0 {name=l64 lab=b0}
C {lab_pin.sym} 100 -230 0 0 {name=l65 lab=b1}
C {lab_pin.sym} 100 -210 0 0 {name=l66 lab=b2}
C {lab_pin.sym} 100 -190 0 0 {name=l67 lab=b3}
C {lab_pin.sym} 100 -170 0 0 {name=l68 lab=b4}
C {lab_pin.sym} 100 -150 0 0 {name=l69 lab=b5}
C {lab_pin.sym} 100 -130 0 0 {name=l70 lab=b0n}
C {lab_pin.sym} 100 -110 0 0 {name=l71 lab=b1n}
C {lab_pin.sym} 100 -90 0 0 {name=l72 lab=b2n}
C {lab_pin.sym} 100 -70 0 0 {name=l73 lab=b3n}
C {lab_pin.sym} 100 -50 0 0 {name=l74 lab=b4n}
C {lab_pin.sym} 100 -30 0 0 {name=l75 lab=b5n}
C {lab_pin.sym} 200 -280 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 200 40 0 1 {name=l77 lab=vss}

T {power-down clamps, pb to vdd and the rest to vss} 1000 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -360 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -390 0 1 {name=l80 lab=vc1}
C {lab_pin.sym} 980 -360 0 0 {name=l81 lab=pwr_on_b}
C {lab_pin.sym} 1020 -330 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1020 -360 0 1 {name=l83 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 -360 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -390 0 1 {name=l84 lab=vc2}
C {lab_pin.sym} 1130 -360 0 0 {name=l85 lab=pwr_on_b}
C {lab_pin.sym} 1170 -330 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1170 -360 0 1 {name=l87 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -360 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -390 0 1 {name=l88 lab=r}
C {lab_pin.sym} 1280 -360 0 0 {name=l89 lab=pwr_on_b}
C {lab_pin.sym} 1320 -330 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1320 -360 0 1 {name=l91 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 -360 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 -390 0 1 {name=l92 lab=bot}
C {lab_pin.sym} 1430 -360 0 0 {name=l93 lab=pwr_on_b}
C {lab_pin.sym} 1470 -330 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1470 -360 0 1 {name=l95 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -360 0 0 {name=M2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -390 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1580 -360 0 0 {name=l97 lab=pwr_on}
C {lab_pin.sym} 1620 -330 0 1 {name=l98 lab=pb}
C {lab_pin.sym} 1620 -360 0 1 {name=l99 lab=vdd}

T {wire load} 1000 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -160 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1000 -190 0 1 {name=l100 lab=r}
C {lab_pin.sym} 1000 -130 0 1 {name=l101 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1150 -160 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1150 -190 0 1 {name=l102 lab=t1}
C {lab_pin.sym} 1150 -130 0 1 {name=l103 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -160 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1300 -190 0 1 {name=l104 lab=t2}
C {lab_pin.sym} 1300 -130 0 1 {name=l105 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1450 -160 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1450 -190 0 1 {name=l106 lab=top}
C {lab_pin.sym} 1450 -130 0 1 {name=l107 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -160 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 -190 0 1 {name=l108 lab=vcmb}
C {lab_pin.sym} 1600 -130 0 1 {name=l109 lab=vss}

T {constant-gm core: MA 1.3/4.5 runs at 0.5 V of overdrive, so that it follows the quads' K and not weak inversion;
MB is four such fingers over Rd (205 string units, 40 kOhm), which sets 7 uA at tt. MA's width was chosen by the drift of Req
over -20 to 85 C, where 1.3 um leaves under 1% (a wider MA tracks less and 1 um overshoots)} -100 -1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -1060 0 0 {name=MA l=4.5u w=1.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1090 0 1 {name=l200 lab=g}
C {lab_pin.sym} -20 -1060 0 0 {name=l201 lab=g}
C {lab_pin.sym} 20 -1030 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 20 -1060 0 1 {name=l203 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -1060 0 0 {name=MB l=4.5u w=5.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1090 0 1 {name=l204 lab=pb}
C {lab_pin.sym} 180 -1060 0 0 {name=l205 lab=g}
C {lab_pin.sym} 220 -1030 0 1 {name=l206 lab=sb}
C {lab_pin.sym} 220 -1060 0 1 {name=l207 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -1060 0 0 {name=MPB l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1090 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} 380 -1060 0 0 {name=l209 lab=pb}
C {lab_pin.sym} 420 -1030 0 1 {name=l210 lab=gd}
C {lab_pin.sym} 420 -1060 0 1 {name=l211 lab=vdd}
T {string sink, a copy of MA trimmed to 0.94 of the core current so the top codes keep 75 mV on vc2's pair} 560 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -1060 0 0 {name=MSK l=4.5u w=1.22u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -1090 0 1 {name=l212 lab=bot}
C {lab_pin.sym} 580 -1060 0 0 {name=l213 lab=g}
C {lab_pin.sym} 620 -1030 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 620 -1060 0 1 {name=l215 lab=vss}
T {start-up: MS1 pulls su high while the core is off, MS3 then pulls pb down, so that the mirror feeds g;
once g rises MS2 holds su low and MS3 leaks a few nA} 800 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -1060 0 0 {name=MS1 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -1090 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 780 -1060 0 0 {name=l217 lab=pwr_on_b}
C {lab_pin.sym} 820 -1030 0 1 {name=l218 lab=su}
C {lab_pin.sym} 820 -1060 0 1 {name=l219 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -1060 0 0 {name=MS2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1090 0 1 {name=l220 lab=su}
C {lab_pin.sym} 980 -1060 0 0 {name=l221 lab=g}
C {lab_pin.sym} 1020 -1030 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 1020 -1060 0 1 {name=l223 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -1060 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -1090 0 1 {name=l224 lab=pb}
C {lab_pin.sym} 1180 -1060 0 0 {name=l225 lab=su}
C {lab_pin.sym} 1220 -1030 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 1220 -1060 0 1 {name=l227 lab=vss}
T {core power-down clamps} 1400 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -1060 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -1090 0 1 {name=l228 lab=g}
C {lab_pin.sym} 1380 -1060 0 0 {name=l229 lab=pwr_on_b}
C {lab_pin.sym} 1420 -1030 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 1420 -1060 0 1 {name=l231 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -1060 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -1090 0 1 {name=l232 lab=su}
C {lab_pin.sym} 1580 -1060 0 0 {name=l233 lab=pwr_on_b}
C {lab_pin.sym} 1620 -1030 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 1620 -1060 0 1 {name=l235 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1750 -160 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1750 -190 0 1 {name=l110 lab=pb}
C {lab_pin.sym} 1750 -130 0 1 {name=l111 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 -160 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1900 -190 0 1 {name=l112 lab=g}
C {lab_pin.sym} 1900 -130 0 1 {name=l113 lab=vss}
