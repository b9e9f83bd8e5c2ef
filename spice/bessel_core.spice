* bessel_core: the analog macro, filter with its bias, trim generator and level shifters
.subckt bessel_core inp inn outp outn vcm ibias pwr_on fast_charge trim0 trim1 trim2 trim3 trim4 trim5
+ vdd vddd vss

* level shifters, vddd to vdd
Xls_pwr pwr_on pwr_on_h pwr_on_b vddd vdd vss lvlshift
Xls_fast fast_charge fast_charge_h fast_charge_b vddd vdd vss lvlshift
Xls_b0 trim0 b0 b0n vddd vdd vss lvlshift
Xls_b1 trim1 b1 b1n vddd vdd vss lvlshift
Xls_b2 trim2 b2 b2n vddd vdd vss lvlshift
Xls_b3 trim3 b3 b3n vddd vdd vss lvlshift
Xls_b4 trim4 b4 b4n vddd vdd vss lvlshift
Xls_b5 trim5 b5 b5n vddd vdd vss lvlshift

* bias and trim voltages
Xbias ibias icore pwr_on_h pwr_on_b fast_charge_h fast_charge_b ibn0 ibn1 ibn2 ibn3 ibn4 vdd vss bias
Xvcmbuf vcm vcmb vcmbo ibn4 pwr_on_h pwr_on_b vdd vss vcmbuf

* Loop probe, zero in operation
Vprobe vcmbo vcmb 0
Iprobe vss vcmb 0
Xvcgen b0 b1 b2 b3 b4 b5 b0n b1n b2n b3n b4n b5n vcmb fast_charge_h fast_charge_b
+ pwr_on_h pwr_on_b vc1 vc2 cgm_d cgm_g icore vdd vss vcgen

* Loop probe of vcgen's constant-gm core, zero in operation
Vcgm cgm_d cgm_g 0
Icgm vss cgm_g 0

* filter
Xfilter inp inn outp outn vcm ibn0 ibn1 ibn2 ibn3 vc1 vc2 pwr_on_h pwr_on_b vdd vss filter

* estimated wire loads on the long control lines
XCwvc1 vc1 vss cparasitic c=60f
XCwvc2 vc2 vss cparasitic c=60f
XCwvcmb vcmb vss cparasitic c=20f
.ends bessel_core
