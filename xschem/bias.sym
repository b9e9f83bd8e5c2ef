v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ibias dir=inout}
L 7 -100 -80 -80 -80 {}
T {ibias} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=icore dir=inout}
L 7 -100 -60 -80 -60 {}
T {icore} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=pwr_on dir=in}
L 7 -100 -40 -80 -40 {}
T {pwr_on} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pwr_on_b dir=in}
L 7 -100 -20 -80 -20 {}
T {pwr_on_b} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=fast_charge dir=in}
L 7 -100 20 -80 20 {}
T {fast_charge} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=fast_charge_b dir=in}
L 7 -100 40 -80 40 {}
T {fast_charge_b} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=ibn0 dir=inout}
L 7 80 -60 100 -60 {}
T {ibn0} 50 -66 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ibn1 dir=inout}
L 7 80 -40 100 -40 {}
T {ibn1} 50 -46 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ibn2 dir=inout}
L 7 80 -20 100 -20 {}
T {ibn2} 50 -26 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=ibn3 dir=inout}
L 7 80 0 100 0 {}
T {ibn3} 50 -6 0 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=ibn4 dir=inout}
L 7 80 60 100 60 {}
T {ibn4} 50 54 0 0 0.15 0.15 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 7 0 -120 0 -100 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 100 0 120 {}
T {@symname} -25 -5 0 0 0.2 0.2 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
