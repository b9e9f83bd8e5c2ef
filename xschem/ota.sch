v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller op-amp, PMOS input, degenerated differential-difference CMFB, power-down} -1100 -640 0 0 0.4 0.4 {}
T {ng is chosen per device so that fingers are 4 to 12 um wide, and the kit derives junction areas from w/ng} -1100 -590 0 0 0.25 0.25 {}
T {The bias diode, the tail and the CMFB sources are built of one 16/4 unit for 5 uA, so their ratios hold over corners; the output sources stay at L = 1 um} -1100 -560 0 0 0.25 0.25 {}

C {ipin.sym} -1100 -440 0 0 {name=p1 lab=inp}
C {ipin.sym} -1100 -400 0 0 {name=p2 lab=inn}
C {opin.sym} -1040 -360 0 0 {name=p3 lab=outp}
C {opin.sym} -1040 -320 0 0 {name=p4 lab=outn}
C {ipin.sym} -1100 -280 0 0 {name=p5 lab=vcm}
C {iopin.sym} -1100 -240 0 0 {name=p6 lab=ibn}
C {ipin.sym} -1100 -200 0 0 {name=p7 lab=pwr_on}
C {ipin.sym} -1100 -160 0 0 {name=p8 lab=pwr_on_b}
C {iopin.sym} -1100 -120 0 0 {name=p9 lab=vdd}
C {iopin.sym} -1100 -80 0 0 {name=p10 lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} -800 -400 0 0 {name=MPD l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -820 -400 0 0 {name=l2 lab=pwr_on}
C {lab_pin.sym} -780 -370 0 1 {name=l3 lab=ibn}
C {lab_pin.sym} -780 -400 0 1 {name=l4 lab=vdd}
T {holds the mirror gate at vdd while off} -880 -480 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -600 -400 0 0 {name=MPB l=4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -620 -400 0 0 {name=l6 lab=ibn}
C {lab_pin.sym} -580 -370 0 1 {name=l7 lab=ibn}
C {lab_pin.sym} -580 -400 0 1 {name=l8 lab=vdd}
T {bias diode, 10 uA, two units} -660 -480 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -300 -400 0 0 {name=MPT l=4u w=128u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -320 -400 0 0 {name=l10 lab=ibn}
C {lab_pin.sym} -280 -370 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -280 -400 0 1 {name=l12 lab=vdd}
T {tail 40 uA, eight units, 512 um2: 1.2 mV of output common mode against the CMFB sources} -260 -450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -400 -250 0 0 {name=MP1 l=0.8u w=120u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -280 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -420 -250 0 0 {name=l14 lab=inp}
C {lab_pin.sym} -380 -220 0 1 {name=l15 lab=xp}
C {lab_pin.sym} -380 -250 0 1 {name=l16 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -250 0 0 {name=MP2 l=0.8u w=120u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -280 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -220 -250 0 0 {name=l18 lab=inn}
C {lab_pin.sym} -180 -220 0 1 {name=l19 lab=xn}
C {lab_pin.sym} -180 -250 0 1 {name=l20 lab=tail}
T {input pair, 20 uA each, gm 0.30 mS,
wide for gm/Id near 15, bulk on tail
so the source sits 0.7 V above 1.2 V} -520 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -400 -50 0 0 {name=MN3 l=10u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -80 0 1 {name=l21 lab=xp}
C {lab_pin.sym} -420 -50 0 0 {name=l22 lab=cmc}
C {lab_pin.sym} -380 -20 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -380 -50 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -50 0 0 {name=MN4 l=10u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -80 0 1 {name=l25 lab=xn}
C {lab_pin.sym} -220 -50 0 0 {name=l26 lab=cmc}
C {lab_pin.sym} -180 -20 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -180 -50 0 1 {name=l28 lab=vss}
T {first-stage loads, 20 uA, the same 20/10 as the CMFB diode:
200 um2 each, and 0.4 V of overdrive that still
leaves 0.28 V above vdsat at ff, 85 C. MNC against
MN3 and MN4 gives 2.7 mV of output common mode} -440 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=MP5 l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 80 -400 0 0 {name=l30 lab=ibn}
C {lab_pin.sym} 120 -370 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 120 -400 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MP6 l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l34 lab=ibn}
C {lab_pin.sym} 320 -370 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 320 -400 0 1 {name=l36 lab=vdd}
T {output sources, 120 uA each; L = 1 um,
so W is 80 um against the long bias diode} 80 -470 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 -50 0 0 {name=MN5 l=1u w=96u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 80 -50 0 0 {name=l38 lab=xp}
C {lab_pin.sym} 120 -20 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 120 -50 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -50 0 0 {name=MN6 l=1u w=96u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l41 lab=outn}
C {lab_pin.sym} 280 -50 0 0 {name=l42 lab=xn}
C {lab_pin.sym} 320 -20 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 320 -50 0 1 {name=l44 lab=vss}
T {output drivers, gm 1.3 mS into 10 pF.
The second pole sets how far GBW can go} 60 10 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 500 -250 0 0 {name=RZP w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -280 0 1 {name=l45 lab=xp}
C {lab_pin.sym} 500 -220 0 1 {name=l46 lab=zp}
C {sg13g2_pr/cap_cmim.sym} 600 -250 0 0 {name=CCP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -280 0 1 {name=l47 lab=zp}
C {lab_pin.sym} 600 -220 0 1 {name=l48 lab=outp}
C {sg13g2_pr/rppd.sym} 700 -250 0 0 {name=RZN w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -280 0 1 {name=l49 lab=xn}
C {lab_pin.sym} 700 -220 0 1 {name=l50 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 800 -250 0 0 {name=CCN model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -280 0 1 {name=l51 lab=zn}
C {lab_pin.sym} 800 -220 0 1 {name=l52 lab=outn}
T {Miller 0.49 pF, bottom plate on the output.
5.2 kOhm puts the zero in the left half-plane.
Cc is set by the I4 loop: in place the feedback
factor stays below 0.5, so gm1/Cc can sit near
85 MHz, above the second pole, with 70 deg at ss} 460 -400 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MPC1 l=4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l54 lab=ibn}
C {lab_pin.sym} 1020 -370 0 1 {name=l55 lab=sa1}
C {lab_pin.sym} 1020 -400 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MPC2 l=4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l58 lab=ibn}
C {lab_pin.sym} 1220 -370 0 1 {name=l59 lab=sa2}
C {lab_pin.sym} 1220 -400 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=MPC3 l=4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l62 lab=ibn}
C {lab_pin.sym} 1420 -370 0 1 {name=l63 lab=sb1}
C {lab_pin.sym} 1420 -400 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=MPC4 l=4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l66 lab=ibn}
C {lab_pin.sym} 1620 -370 0 1 {name=l67 lab=sb2}
C {lab_pin.sym} 1620 -400 0 1 {name=l68 lab=vdd}
T {CMFB sources, 10 uA each, two units: their mismatch
against the tail sets 1.4 mV of output common mode.
vdsat 0.22 V keeps 0.27 V of room at ss, -20 C,
3.0 V on the 0.41 V peak} 1000 -470 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -250 0 0 {name=MCA1 l=1.6u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l69 lab=sa1}
C {lab_pin.sym} 980 -250 0 0 {name=l70 lab=senp}
C {lab_pin.sym} 1020 -220 0 1 {name=l71 lab=cmc}
C {lab_pin.sym} 1020 -250 0 1 {name=l72 lab=sa1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -250 0 0 {name=MCA2 l=1.6u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l73 lab=sa2}
C {lab_pin.sym} 1180 -250 0 0 {name=l74 lab=vcm}
C {lab_pin.sym} 1220 -220 0 1 {name=l75 lab=cmr}
C {lab_pin.sym} 1220 -250 0 1 {name=l76 lab=sa2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -250 0 0 {name=MCB1 l=1.6u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 1 {name=l77 lab=sb1}
C {lab_pin.sym} 1380 -250 0 0 {name=l78 lab=senn}
C {lab_pin.sym} 1420 -220 0 1 {name=l79 lab=cmc}
C {lab_pin.sym} 1420 -250 0 1 {name=l80 lab=sb1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -250 0 0 {name=MCB2 l=1.6u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 1 {name=l81 lab=sb2}
C {lab_pin.sym} 1580 -250 0 0 {name=l82 lab=vcm}
C {lab_pin.sym} 1620 -220 0 1 {name=l83 lab=cmr}
C {lab_pin.sym} 1620 -250 0 1 {name=l84 lab=sb2}
T {CMFB pairs, 10 uA, bulk on source; 48 um2 holds
their own offset to 0.8 mV of output common mode} 1640 -340 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1100 -150 0 0 {name=RA w=0.5e-6 l=125e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -180 0 1 {name=l85 lab=sa1}
C {lab_pin.sym} 1100 -120 0 1 {name=l86 lab=sa2}
C {sg13g2_pr/rppd.sym} 1500 -150 0 0 {name=RB w=0.5e-6 l=125e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -180 0 1 {name=l87 lab=sb1}
C {lab_pin.sym} 1500 -120 0 1 {name=l88 lab=sb2}
T {degeneration 64 kOhm: 10 uA x R keeps each pair linear
past +-0.6 V, above the +-0.45 V swing per side} 1140 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1800 -250 0 0 {name=RSP w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -280 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 1800 -220 0 1 {name=l90 lab=senp}
C {sg13g2_pr/rppd.sym} 1900 -250 0 0 {name=RSN w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -280 0 1 {name=l91 lab=outn}
C {lab_pin.sym} 1900 -220 0 1 {name=l92 lab=senn}
T {2.2 kOhm sense resistors. The CM loop lies inside
the cell, so a loop bench places its injection source
across these (nodes senp, senn). No DC flows here} 1760 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -50 0 0 {name=MNC l=10u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 1 {name=l93 lab=cmc}
C {lab_pin.sym} 980 -50 0 0 {name=l94 lab=cmc}
C {lab_pin.sym} 1020 -20 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1020 -50 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -50 0 0 {name=MNR l=10u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 1 {name=l97 lab=cmr}
C {lab_pin.sym} 1180 -50 0 0 {name=l98 lab=cmr}
C {lab_pin.sym} 1220 -20 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1220 -50 0 1 {name=l100 lab=vss}
T {CMFB diode, 20 uA, mirrored 1:1 into MN3/MN4: at one
ratio the diode and the loads share one size, and 1:1
needs 28% less area for the same error than 1:2.
MNR only matches the drain voltage of the
reference half, because mirroring it would cancel the loop} 960 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -400 150 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 120 0 1 {name=l101 lab=xp}
C {lab_pin.sym} -420 150 0 0 {name=l102 lab=pwr_on_b}
C {lab_pin.sym} -380 180 0 1 {name=l103 lab=vss}
C {lab_pin.sym} -380 150 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 150 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 120 0 1 {name=l105 lab=xn}
C {lab_pin.sym} -220 150 0 0 {name=l106 lab=pwr_on_b}
C {lab_pin.sym} -180 180 0 1 {name=l107 lab=vss}
C {lab_pin.sym} -180 150 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 150 0 0 {name=MS5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l117 lab=tail}
C {lab_pin.sym} 480 150 0 0 {name=l118 lab=pwr_on_b}
C {lab_pin.sym} 520 180 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 520 150 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=MS6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l121 lab=cmc}
C {lab_pin.sym} 980 150 0 0 {name=l122 lab=pwr_on_b}
C {lab_pin.sym} 1020 180 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1020 150 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 150 0 0 {name=MS7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l125 lab=cmr}
C {lab_pin.sym} 1180 150 0 0 {name=l126 lab=pwr_on_b}
C {lab_pin.sym} 1220 180 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1220 150 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 150 0 0 {name=MS8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l129 lab=sa2}
C {lab_pin.sym} 1380 150 0 0 {name=l130 lab=pwr_on_b}
C {lab_pin.sym} 1420 180 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1420 150 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 150 0 0 {name=MS9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l133 lab=sb2}
C {lab_pin.sym} 1580 150 0 0 {name=l134 lab=pwr_on_b}
C {lab_pin.sym} 1620 180 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1620 150 0 1 {name=l136 lab=vss}
T {power-down: inner nodes to vss, outputs left to the level above,
which clamps inner integrators and releases the output pins.
The CMFB sources sa1/sb1 follow sa2/sb2 through RA/RB} -440 210 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} -400 400 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -400 370 0 1 {name=l137 lab=xp}
C {lab_pin.sym} -400 430 0 1 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 400 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -200 370 0 1 {name=l139 lab=xn}
C {lab_pin.sym} -200 430 0 1 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 400 0 0 {name=CP3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 100 370 0 1 {name=l141 lab=outp}
C {lab_pin.sym} 100 430 0 1 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 400 0 0 {name=CP4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=l143 lab=outn}
C {lab_pin.sym} 300 430 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 400 0 0 {name=CP5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l145 lab=tail}
C {lab_pin.sym} 500 430 0 1 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 400 0 0 {name=CP6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l147 lab=ibn}
C {lab_pin.sym} 700 430 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 400 0 0 {name=CP7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l149 lab=cmc}
C {lab_pin.sym} 1000 430 0 1 {name=l150 lab=vss}
T {estimated wire loads: first-stage outputs and CMFB line 10 to 20 fF,
outputs and the bias line run across the cell (30 to 50 fF)} -440 460 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1300 600 0 0 {name=CZA model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l151 lab=sa1}
C {lab_pin.sym} 1300 630 0 1 {name=l152 lab=sa2}
C {sg13g2_pr/cap_cmim.sym} 1700 600 0 0 {name=CZB model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l153 lab=sb1}
C {lab_pin.sym} 1700 630 0 1 {name=l154 lab=sb2}
T {0.2 pF across each degeneration resistor: a zero near
12 MHz that gives back the phase of the larger CMFB diode node} 1300 660 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=CXPP model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 1 {name=l155 lab=txpp}
C {lab_pin.sym} 100 630 0 1 {name=l156 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CXNP model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l157 lab=txnp}
C {lab_pin.sym} 200 630 0 1 {name=l158 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=CXNN model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l159 lab=txnn}
C {lab_pin.sym} 300 630 0 1 {name=l160 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CXPN model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l161 lab=txpn}
C {lab_pin.sym} 400 630 0 1 {name=l162 lab=outp}
T {common-mode Miller, 0.39 pF from each output to each first-stage
node: the pairs cancel for a differential signal and add for the
common mode, which halves the CM loop's crossing to about 2.7 MHz,
below the larger CMFB diode node and I4's 10 pF output pole.
Bottom plates on the outputs. 21 kOhm in series turns the pairs'
0.78 pF load on xp/xn into a resistive one above about 19 MHz,
so the differential loop keeps its margin} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 480 0 0 {name=RXPP w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 450 0 1 {name=l163 lab=xp}
C {lab_pin.sym} 100 510 0 1 {name=l164 lab=txpp}
C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=RXNP w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 450 0 1 {name=l165 lab=xp}
C {lab_pin.sym} 200 510 0 1 {name=l166 lab=txnp}
C {sg13g2_pr/rppd.sym} 300 480 0 0 {name=RXNN w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 450 0 1 {name=l167 lab=xn}
C {lab_pin.sym} 300 510 0 1 {name=l168 lab=txnn}
C {sg13g2_pr/rppd.sym} 400 480 0 0 {name=RXPN w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 450 0 1 {name=l169 lab=xn}
C {lab_pin.sym} 400 510 0 1 {name=l170 lab=txpn}
