* Fourth-order Bessel leapfrog, 100 kOhm units, C1..C4 = 7.95, 3.84, 2.39, 0.83 pF
* Each unit's output conductance loads its summing node, and through the op-amp's gain-bandwidth
* acts as about 160 fF more integrating capacitance at tt. Every capacitor is drawn that much
* smaller for each unit at its node (four at I1, two elsewhere): 7.31, 3.52, 2.07 and 0.51 pF.
.subckt filter inp inn outp outn vcm ibn1 ibn2 ibn3 ibn4 vc1 vc2 pwr_on pwr_on_b vdd vss

* I1: 2 vin - v1 - v2, input branch as two units in parallel. The input units are 1.2% stronger
* than the rest, which takes back the DC gain lost to the op-amps' finite gain across the units'
* output conductance (about -0.1 dB, more at fast) and to a 50 Ohm DAC.
Xi1 s1p s1n v1p v1n vcm ibn1 vc1 vc2 pwr_on pwr_on_b vdd vss integ_lossy cap_side=49.31u
Xi1in1 inp inn s1p s1n vc1 vc2 vss rmos_in
Xi1in2 inp inn s1p s1n vc1 vc2 vss rmos_in
Xi1fb v2p v2n s1n s1p vc1 vc2 vss rmos

* I2: v1 - v3, the drawn cell with its loop probe
Xi2 v1p v1n v3p v3n v2p v2n vcm ibn2 vc1 vc2 pwr_on pwr_on_b vdd vss integ2_place

* I3: v2 - v4
Xi3 v2p v2n outp outn v3p v3n vcm ibn3 vc1 vc2 pwr_on pwr_on_b vdd vss integ_lossless cap_side=26.21u

* I4: v3 - v4
Xi4 s4p s4n outp outn vcm ibn4 vc1 vc2 pwr_on pwr_on_b vdd vss integ_lossy cap_side=12.99u
Xi4in v3p v3n s4p s4n vc1 vc2 vss rmos
* Power-down: the inner integrators' outputs go to vss, while outp and outn are released to
* the load, which would otherwise draw its own current into a clamp
XMc1p v1p pwr_on_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1
XMc1n v1n pwr_on_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1
XMc2p v2p pwr_on_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1
XMc2n v2n pwr_on_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1
XMc3p v3p pwr_on_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1
XMc3n v3n pwr_on_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1
.ends filter
