v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=b0 dir=in}
L 7 -100 -130 -80 -130 {}
T {b0} -75 -136 0 0 0.15 0.15 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=b1 dir=in}
L 7 -100 -110 -80 -110 {}
T {b1} -75 -116 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=b2 dir=in}
L 7 -100 -90 -80 -90 {}
T {b2} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=b3 dir=in}
L 7 -100 -70 -80 -70 {}
T {b3} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=b4 dir=in}
L 7 -100 -50 -80 -50 {}
T {b4} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=b5 dir=in}
L 7 -100 -30 -80 -30 {}
T {b5} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=b0n dir=in}
L 7 -100 -10 -80 -10 {}
T {b0n} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=b1n dir=in}
L 7 -100 10 -80 10 {}
T {b1n} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=b2n dir=in}
L 7 -100 30 -80 30 {}
T {b2n} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=b3n dir=in}
L 7 -100 50 -80 50 {}
T {b3n} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=b4n dir=in}
L 7 -100 70 -80 70 {}
T {b4n} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=b5n dir=in}
L 7 -100 90 -80 90 {}
T {b5n} -75 84 0 0 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=vcmb dir=inout}
L 7 80 -90 100 -90 {}
T {vcmb} 20 -96 0 0 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=fast_charge dir=in}
L 7 80 -70 100 -70 {}
T {fast_charge} 20 -76 0 0 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=fast_charge_b dir=in}
L 7 80 -50 100 -50 {}
T {fast_charge_b} 20 -56 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=pwr_on dir=in}
L 7 80 -30 100 -30 {}
T {pwr_on} 20 -36 0 0 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=pwr_on_b dir=in}
L 7 80 -10 100 -10 {}
T {pwr_on_b} 20 -16 0 0 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=vc1 dir=out}
L 7 80 50 100 50 {}
T {vc1} 20 44 0 0 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=vc2 dir=out}
L 7 80 70 100 70 {}
T {vc2} 20 64 0 0 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=gd dir=inout}
L 7 80 90 100 90 {}
T {gd} 20 84 0 0 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=g dir=inout}
L 7 80 110 100 110 {}
T {g} 20 104 0 0 0.15 0.15 {}
B 5 97.5 127.5 102.5 132.5 {name=icore dir=inout}
L 7 80 130 100 130 {}
T {icore} 50 124 0 0 0.15 0.15 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
L 7 0 -180 0 -160 {}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
L 7 0 160 0 180 {}
T {@symname} -25 -5 0 0 0.2 0.2 {}
T {@name} 85 -175 0 0 0.2 0.2 {}
