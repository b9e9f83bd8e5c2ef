* Supplies, references, bias, vcm buffer and vcgen at the trim code, for the unit benches
Vdd vdd 0 {vdd}
Vcmref vcmref 0 1.2
Rvcm vcmref vcm 100k
Vrefsup refsup 0 {vdd}
Iref refsup refout 10u
Rref refout 0 10meg
Vibias refout ibias 0

* control in the vdd domain, all on, trim code from the parameter
Vpwr pwr_on 0 {vdd}
Vpwrb pwr_on_b 0 0
Vfast fast_charge 0 0
Vfastb fast_charge_b 0 {vdd}
Vcode vcode 0 {code}
Bb0 b0 0 v={vdd}*(floor(v(vcode)/1+0.5)-2*floor(v(vcode)/2+0.25))
Bb1 b1 0 v={vdd}*(floor(v(vcode)/2+0.25)-2*floor(v(vcode)/4+0.125))
Bb2 b2 0 v={vdd}*(floor(v(vcode)/4+0.125)-2*floor(v(vcode)/8+0.0625))
Bb3 b3 0 v={vdd}*(floor(v(vcode)/8+0.0625)-2*floor(v(vcode)/16+0.03125))
Bb4 b4 0 v={vdd}*(floor(v(vcode)/16+0.03125)-2*floor(v(vcode)/32+0.015625))
Bb5 b5 0 v={vdd}*(floor(v(vcode)/32+0.015625)-2*floor(v(vcode)/64+0.0078125))
Bb0n b0n 0 v={vdd}-v(b0)
Bb1n b1n 0 v={vdd}-v(b1)
Bb2n b2n 0 v={vdd}-v(b2)
Bb3n b3n 0 v={vdd}-v(b3)
Bb4n b4n 0 v={vdd}-v(b4)
Bb5n b5n 0 v={vdd}-v(b5)

* op-amp bias lines ibn1 to ibn3 end in PMOS diodes; ibn0 is left to the bench
Xd1 ibn1 ibn1 vdd vdd sg13_hv_pmos w=20u l=2u ng=2
Xd2 ibn2 ibn2 vdd vdd sg13_hv_pmos w=20u l=2u ng=2
Xd3 ibn3 ibn3 vdd vdd sg13_hv_pmos w=20u l=2u ng=2

Xbias ibias icore pwr_on pwr_on_b fast_charge fast_charge_b ibn0 ibn1 ibn2 ibn3 ibn4 vdd 0 bias
Xvcmbuf vcm vcmb vcmb ibn4 pwr_on pwr_on_b vdd 0 vcmbuf
Xvcgen b0 b1 b2 b3 b4 b5 b0n b1n b2n b3n b4n b5n vcmb fast_charge fast_charge_b
+ pwr_on pwr_on_b vc1 vc2 cgm cgm icore vdd 0 vcgen
