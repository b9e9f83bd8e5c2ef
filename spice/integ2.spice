* integ2: lossless integrator I2 as drawn, for layout versus schematic
.subckt integ2 pp pn mp mn oap oan outp outn vcm ibn vc1 vc2 pwr_on pwr_on_b vdd vss

* units, the subtracted one crossed
Xplus pp pn vgp vgn vc1 vc2 vss rmos_drawn
Xminus mp mn vgn vgp vc1 vc2 vss rmos_drawn

* op-amp
Xota vgp vgn oap oan vcm ibn pwr_on pwr_on_b vdd vss ota_drawn

* C2, two squares a side, top plate on the summing node
XCfp1 vgn outp cap_cmim w=34.20u l=34.20u
XCfp2 vgn outp cap_cmim w=34.20u l=34.20u
XCfn1 vgp outn cap_cmim w=34.20u l=34.20u
XCfn2 vgp outn cap_cmim w=34.20u l=34.20u
.ends integ2
