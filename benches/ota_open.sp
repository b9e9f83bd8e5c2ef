* ota: DC gain and gain-bandwidth of the four op-amps, each loaded as in place in the filter
.param code=32
.include $ROOT/benches/common_core.inc

Vinp srcp 0 dc 1.2 ac 0.5
Vinn srcn 0 dc 1.2 ac 0.5 180
Vpwr pwr_on 0 {vddd}
Vfast fast_charge 0 0

.control
set num_threads=1
save v(vcm) v(outp) v(outn) v(xdut.xfilter.s1p) v(xdut.xfilter.s1n) v(xdut.xfilter.v1p) v(xdut.xfilter.v1n)
+ v(xdut.xfilter.xi2.xcore.vgp) v(xdut.xfilter.xi2.xcore.vgn) v(xdut.xfilter.v2p) v(xdut.xfilter.v2n)
+ v(xdut.xfilter.xi3.vgp) v(xdut.xfilter.xi3.vgn) v(xdut.xfilter.v3p) v(xdut.xfilter.v3n)
+ v(xdut.xfilter.s4p) v(xdut.xfilter.s4n)

* output common mode of each op-amp against vcm, signed. I3 gives the mismatch row's figure,
* because I2 is simulated as extracted
op
let cm1 = (v(xdut.xfilter.v1p) + v(xdut.xfilter.v1n)) / 2 - v(vcm)
let cm2 = (v(xdut.xfilter.v2p) + v(xdut.xfilter.v2n)) / 2 - v(vcm)
let cm3 = (v(xdut.xfilter.v3p) + v(xdut.xfilter.v3n)) / 2 - v(vcm)
let cm4 = (v(outp) + v(outn)) / 2 - v(vcm)
foreach k 1 2 3 4
  let offset = cm$k * 1000
  echo "opamp{$k}_cm_offset_mv = $&offset"
end
let offset = cm3 * 1000
echo "cm_offset_mv = $&offset"

* Each op-amp's gain is its output over its summing-node voltage, in the running filter. The trim
* code changes the units' load so little (under 0.05 dB of gain from code 11 to 63 at tt) that
* code 32 stands for every corner's trimmed code.
ac dec 10 10 10meg
let gain1 = (v(xdut.xfilter.v1p) - v(xdut.xfilter.v1n)) / (v(xdut.xfilter.s1p) - v(xdut.xfilter.s1n))
let gain2 = (v(xdut.xfilter.v2p) - v(xdut.xfilter.v2n)) / (v(xdut.xfilter.xi2.xcore.vgp) - v(xdut.xfilter.xi2.xcore.vgn))
let gain3 = (v(xdut.xfilter.v3p) - v(xdut.xfilter.v3n)) / (v(xdut.xfilter.xi3.vgp) - v(xdut.xfilter.xi3.vgn))
let gain4 = (v(outp) - v(outn)) / (v(xdut.xfilter.s4p) - v(xdut.xfilter.s4n))

* DC gain at 10 Hz, far below the first pole; gain-bandwidth as |A| f at 1 MHz, on the
* single-pole slope. A failed measure keeps an old value, so each starts at -1 and is checked.
let dc_gain_db = 1e9
let gbw_mhz = 1e9
foreach k 1 2 3 4
  let gain_dc = -1
  let gain_1m = -1
  meas ac gain_dc find vdb(gain$k) at=10
  meas ac gain_1m find vm(gain$k) at=1e6
  if gain_dc < 0 | gain_1m < 0
    echo "ota: the gain of op-amp $k was not measured"
    quit 1
  end
  echo "opamp{$k}_dc_gain_db = $&gain_dc"
  echo "opamp{$k}_gbw_mhz = $&gain_1m"
  let dc_gain_db = min(dc_gain_db, gain_dc)
  let gbw_mhz = min(gbw_mhz, gain_1m)
end
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
