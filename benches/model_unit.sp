* model_unit: admittances and noise of both unit kinds at every trim code, C as netlisted, op-amp noise
.param code=32

.include $ROOT/benches/vcgen_env.inc

* AC and noise at the common modes of the op-amp outputs and summing nodes
Vq q 0 {cm_sum}

* DC conductances over the code sweep, 10 mV across the input and then across the output. Each
* kind of unit sits at the common modes it sees in the filter, because 3 mV of common mode moves
* Req by 0.6%: the input units between the DAC and I1's summing node, the two other units of I1
* between the op-amp outputs and that node, and the rest between op-amp outputs and summing nodes.
.include bias.inc
Vsum1 sum1 0 {cm_s1}
Vsum sum 0 {cm_sum}
Vdrivein drivein 0 {cm_in}
Vdrive drive 0 {cm_out}

Vdap dap 0 {cm_in + 0.005}
Vdan dan 0 {cm_in - 0.005}
Xdfwdin dap dan dbp dbn vc1 vc2 0 rmos_in
Vdbp dbp sum1 0
Vdbn dbn sum1 0
Vdcp dcp 0 {cm_s1 + 0.005}
Vdcn dcn 0 {cm_s1 - 0.005}
Xdrevin drivein drivein dcp dcn vc1 vc2 0 rmos_in

Vdep dep 0 {cm_out + 0.005}
Vden den 0 {cm_out - 0.005}
Xdfwd1 dep den dfp dfn vc1 vc2 0 rmos
Vdfp dfp sum1 0
Vdfn dfn sum1 0
Vdkp dkp 0 {cm_s1 + 0.005}
Vdkn dkn 0 {cm_s1 - 0.005}
Xdrev1 drive drive dkp dkn vc1 vc2 0 rmos

Xdfwd dep den dgp dgn vc1 vc2 0 rmos
Vdgp dgp sum 0
Vdgn dgn sum 0
Vdhp dhp 0 {cm_sum + 0.005}
Vdhn dhn 0 {cm_sum - 0.005}
Xdrev drive drive dhp dhn vc1 vc2 0 rmos

* forward: input driven, output into the held node; the H sources read the output current noiselessly
Vfp fp 0 dc {cm_out} ac 0.5
Vfn fn 0 dc {cm_out} ac 0.5 180
Xfwd fp fn fop fon vc1 vc2 0 rmos
Vfop fop q 0
Vfon fon q 0
Hfp nfp 0 Vfop 1
Hfn nfn 0 Vfon 1

Vgp gp 0 dc {cm_in} ac 0.5
Vgn gn 0 dc {cm_in} ac 0.5 180
Xfwdin gp gn gop gon vc1 vc2 0 rmos_in
Vgop gop q 0
Vgon gon q 0
Hgp ngp 0 Vgop 1
Hgn ngn 0 Vgon 1

* a plain rppd pair of 100 kOhm a side, for the units' noise factor
Vpp pp 0 dc {cm_out} ac 0.5
Vpn pn 0 dc {cm_out} ac 0.5 180
XRpp pp pop 0 rppd w=0.5e-6 l=196.7u m=1 b=0
XRpn pn pon 0 rppd w=0.5e-6 l=196.7u m=1 b=0
Vpop pop q 0
Vpon pon q 0
Hpp npp 0 Vpop 1
Hpn npn 0 Vpon 1

* reverse: input held, output driven
Vrp rp 0 dc {cm_sum} ac 0.5
Vrn rn 0 dc {cm_sum} ac 0.5 180
Xrev q q rp rn vc1 vc2 0 rmos
Vsp sp 0 dc {cm_s1} ac 0.5
Vsn sn 0 dc {cm_s1} ac 0.5 180
Xrevin q q sp sn vc1 vc2 0 rmos_in

* Op-amp under test: the E sources close the loop at DC only, through 1 kH, and hold the input
* common mode at 1.2 V; 1 F couples the drive. All of it is noiseless, so .noise gives the op-amp's
* own input-referred density.
Vodrive odrive 0 dc 0 ac 1
Vobias obias 0 1.2
Coinp odrive oinp 1
Coinn 0 oinn 1
Efbp fbp 0 vol='1.2 - (v(ooutp) - v(ooutn)) / 2'
Efbn fbn 0 vol='1.2 + (v(ooutp) - v(ooutn)) / 2'
Lfbp fbp oinp 1k
Lfbn fbn oinn 1k
Rolp ooutp obias 50k noisy=0
Roln ooutn obias 50k noisy=0
Colp ooutp 0 1p
Coln ooutn 0 1p
Xota oinp oinn ooutp ooutn vcm ibn0 pwr_on pwr_on_b vdd 0 ota

* integrating capacitors, one of each drawn size at this corner, written by the model bench
.include caps.inc

.control
set num_threads=1
set filetype=binary
option rshunt=1e12

* one DC sweep over every code
dc Vcode 0 63 1
let g21_in = (i(vdbp) - i(vdbn)) / 2 / 0.01
let g22_in = (i(vdcp) - i(vdcn)) / 2 / 0.01
let g21_first = (i(vdfp) - i(vdfn)) / 2 / 0.01
let g22_first = (i(vdkp) - i(vdkn)) / 2 / 0.01
let g21 = (i(vdgp) - i(vdgn)) / 2 / 0.01
let g22 = (i(vdhp) - i(vdhn)) / 2 / 0.01
let vc1_code = v(vc1)
let vc2_code = v(vc2)
write unit_dc.raw g21 g21_in g21_first g22 g22_in g22_first vc1_code vc2_code
destroy all

* admittances, capacitors and noise at code 32
ac dec 20 1k 2meg
let y21 = (i(vfop) - i(vfon)) / 2
let y21_in = (i(vgop) - i(vgon)) / 2
let y22 = (i(vrp) - i(vrn)) / 2
let y22_in = (i(vsp) - i(vsn)) / 2
write unit_ac.raw y21 y21_in y22 y22_in caps_vectors
destroy all
noise v(ooutp,ooutn) Vodrive dec 20 1k 1meg
setplot noise1
let opamp_noise = inoise_spectrum
write opamp_noise.raw opamp_noise
destroy all
noise v(nfp,nfn) Vfp dec 20 1k 1meg
setplot noise1
let unit_noise = onoise_spectrum / 2
write unit_noise.raw unit_noise
destroy all
noise v(ngp,ngn) Vgp dec 20 1k 1meg
setplot noise1
let unit_noise_in = onoise_spectrum / 2
write unit_noise_in.raw unit_noise_in
destroy all
noise v(npp,npn) Vpp dec 20 1k 1meg
setplot noise1
let plain_noise = onoise_spectrum / 2
write plain_noise.raw plain_noise
echo "unit_deck = done"
.endc
.end
