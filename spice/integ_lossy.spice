* Lossy integrator: own output subtracted; the summing nodes are pins for the input units
.subckt integ_lossy vgp vgn outp outn vcm ibn vc1 vc2 pwr_on pwr_on_b vdd vss
+ cap_side=16.58u

* loss unit, crossed
Xloss outp outn vgn vgp vc1 vc2 vss rmos

* op-amp
Xota vgp vgn oap oan vcm ibn pwr_on pwr_on_b vdd vss ota

* Loop probe, zero in operation. The loop bench sets AC on these to break each loop in place.
Vprobep oap outp 0
Vproben oan outn 0
Iprobep vss outp 0
Iproben vss outn 0

* integrating capacitors, two squares a side, top plate on the summing node
XCfp1 vgn outp cap_cmim w={cap_side} l={cap_side}
XCfp2 vgn outp cap_cmim w={cap_side} l={cap_side}
XCfn1 vgp outn cap_cmim w={cap_side} l={cap_side}
XCfn2 vgp outn cap_cmim w={cap_side} l={cap_side}

* estimated wire loads
XCwvgp vgp vss cparasitic c=15f
XCwvgn vgn vss cparasitic c=15f
XCwop outp vss cparasitic c=25f
XCwon outn vss cparasitic c=25f
.ends integ_lossy
