v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=ap dir=inout}
L 7 -60 -20 -40 -20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=an dir=inout}
L 7 -60 20 -40 20 {}
B 5 57.5 -22.5 62.5 -17.5 {name=bp dir=inout}
L 7 40 -20 60 -20 {}
B 5 57.5 17.5 62.5 22.5 {name=bn dir=inout}
L 7 40 20 60 20 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vc1 dir=in}
L 7 -20 -60 -20 -40 {}
B 5 17.5 -62.5 22.5 -57.5 {name=vc2 dir=in}
L 7 20 -60 20 -40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 7 0 40 0 60 {}
T {@symname} -25 -5 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
