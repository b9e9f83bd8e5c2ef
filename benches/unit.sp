* unit: one R-MOSFET unit into a virtual ground, 1.65 Vpp differential at 100 kHz, trim code 32
.param code=32

Vdd vdd 0 {vdd}
Vcmref vcmref 0 1.2
Rvcm vcmref vcm 100k
Vrefsup refsup 0 {vdd}
Iref refsup refout 10u
Rref refout 0 10meg
Vibias refout ibias 0

* control in the vdd domain, all on, code 32
Vpwr pwr_on 0 {vdd}
Vpwrb pwr_on_b 0 0
Vfast fast_charge 0 0
Vfastb fast_charge_b 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 {vdd}
Vb0n b0n 0 {vdd}
Vb1n b1n 0 {vdd}
Vb2n b2n 0 {vdd}
Vb3n b3n 0 {vdd}
Vb4n b4n 0 {vdd}
Vb5n b5n 0 0

* op-amp bias lines end in PMOS diodes, as in the filter
Xd0 ibn0 ibn0 vdd vdd sg13_hv_pmos w=20u l=2u ng=2
Xd1 ibn1 ibn1 vdd vdd sg13_hv_pmos w=20u l=2u ng=2
Xd2 ibn2 ibn2 vdd vdd sg13_hv_pmos w=20u l=2u ng=2
Xd3 ibn3 ibn3 vdd vdd sg13_hv_pmos w=20u l=2u ng=2

Xbias ibias icore pwr_on pwr_on_b fast_charge fast_charge_b ibn0 ibn1 ibn2 ibn3 ibn4 vdd 0 bias
Xvcmbuf vcm vcmb vcmb ibn4 pwr_on pwr_on_b vdd 0 vcmbuf
Xvcgen b0 b1 b2 b3 b4 b5 b0n b1n b2n b3n b4n b5n vcmb fast_charge fast_charge_b
+ pwr_on pwr_on_b vc1 vc2 cgm cgm icore vdd 0 vcgen

* drive through the DAC's 1 kOhm, sink into a virtual ground at 1.2 V
Vinp srcp 0 sin(1.2 0.4125 100k)
Vinn srcn 0 sin(1.2 -0.4125 100k)
Rsp srcp ap 1k
Rsn srcn an 1k
Xunit ap an bp bn vc1 vc2 0 rmos
Vsinkp bp vground 0
Vsinkn bn vground 0
Vground vground 0 1.2

.control
set num_threads=1
set filetype=binary
save v(ap) v(an) i(vsinkp) i(vsinkn)
* One period settles the unit; hd3 and Req over 10 to 30 us and over 30 to 50 us agree to 1e-6 dB.
tran 10n 30u 9.9u 10n
let drivep = v(ap)
let driven = v(an)
let sinkp = i(vsinkp)
let sinkn = i(vsinkn)
write unit.raw drivep driven sinkp sinkn
.endc
.end
