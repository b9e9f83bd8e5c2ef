v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R-MOSFET input unit, 1.2% below the other units} 0 -380 0 0 0.4 0.4 {}
T {Rp: 210 squares of rppd, 0.8 um shorter than rmos, so that the DC gain sits near 0 dB at every corner with the op-amps at 81 to 83 dB} -380 -220 0 0 0.25 0.25 {}
T {quad: W/L 13.5/3.75 in two 6.75 um fingers, as rmos} 120 -220 0 0 0.25 0.25 {}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=ap}
C {iopin.sym} -400 120 0 0 {name=p2 lab=an}
C {iopin.sym} 500 -120 0 0 {name=p3 lab=bp}
C {iopin.sym} 500 120 0 0 {name=p4 lab=bn}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=vc1}
C {ipin.sym} -400 -260 0 0 {name=p6 lab=vc2}
C {iopin.sym} -400 300 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} -250 -120 1 0 {name=R1 w=0.5e-6 l=105.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 -120 0 0 {name=l1 lab=ap}
C {lab_pin.sym} -220 -120 0 1 {name=l2 lab=qp}
C {sg13g2_pr/rppd.sym} -250 120 1 0 {name=R2 w=0.5e-6 l=105.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 120 0 0 {name=l3 lab=an}
C {lab_pin.sym} -220 120 0 1 {name=l4 lab=qn}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -150 0 0 {name=M1 l=3.75u w=13.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=l5 lab=qp}
C {lab_pin.sym} 80 -150 0 0 {name=l6 lab=vc1}
C {lab_pin.sym} 120 -120 0 1 {name=l7 lab=bp}
C {lab_pin.sym} 120 -150 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 150 0 0 {name=M2 l=3.75u w=13.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l9 lab=qn}
C {lab_pin.sym} 80 150 0 0 {name=l10 lab=vc1}
C {lab_pin.sym} 120 180 0 1 {name=l11 lab=bn}
C {lab_pin.sym} 120 150 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -150 0 0 {name=M3 l=3.75u w=13.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l13 lab=qp}
C {lab_pin.sym} 280 -150 0 0 {name=l14 lab=vc2}
C {lab_pin.sym} 320 -120 0 1 {name=l15 lab=bn}
C {lab_pin.sym} 320 -150 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=M4 l=3.75u w=13.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l17 lab=qn}
C {lab_pin.sym} 280 150 0 0 {name=l18 lab=vc2}
C {lab_pin.sym} 320 180 0 1 {name=l19 lab=bp}
C {lab_pin.sym} 320 150 0 1 {name=l20 lab=vss}
T {ng = 2 on every quad device: the kit derives the junction areas from w/ng, so the middle diffusion is shared} 120 -250 0 0 0.25 0.25 {}
T {estimated wire loads, Rp to quad} -200 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -150 30 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -150 0 0 0 {name=l21 lab=qp}
C {lab_pin.sym} -150 60 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -60 30 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -60 0 0 0 {name=l23 lab=qn}
C {lab_pin.sym} -60 60 0 0 {name=l24 lab=vss}
