* ota_distortion: open-loop distortion of the op-amp at 100 kHz, loaded as I4, at a set output swing
.param vsup={vdd}
.param swing_vpk=0.825
.param tone_vpk=1m

* supplies, bias and references
vdd vdd 0 {vsup}
vss vss 0 0
von pwr_on 0 {vsup}
vonb pwr_on_b 0 0
ibias ibn 0 10u
vref vref 0 1.2
vcmsrc vcmsrc 0 1.2
rvcm vcmsrc vcm 1k
vswing swing 0 {swing_vpk}

* The tone starts at zero, because the couplings below charge to whatever the input holds at the
* operating point and would turn a crest into an offset. Its start-up tail dies with the op-amp's
* open-loop pole, about 12 us.
vtonep tonep 0 dc 1.2 ac 0.5 sin(1.2 {tone_vpk / 2} 100k)
vtonen tonen 0 dc 1.2 ac -0.5 sin(1.2 {-tone_vpk / 2} 100k)

xota gp gn outp outn vcm ibn pwr_on pwr_on_b vdd vss ota

* Unity feedback through 10 MOhm holds the operating point and the offset of a mismatched pair.
* The 1 uF couplings put the tone on the inputs and leave a loop gain of 1e-4 at 100 kHz, so
* the output carries the open-loop distortion.
rfbp outp gn 10meg
rfbn outn gp 10meg
ccoupp tonep gp 1u
ccoupn tonen gn 1u

* filter output load, 10 pF and 100 kOhm per side
xcloadp outp vss cap_cmim w=81.65u l=81.65u m=1
xcloadn outn vss cap_cmim w=81.65u l=81.65u m=1
xrloadp outp vref vss rppd w=0.5e-6 l=196.7u m=1 b=0
xrloadn outn vref vss rppd w=0.5e-6 l=196.7u m=1 b=0

* input units of I3, the loss unit and C4, each to a quiet virtual ground
xrnextp outp vref vss rppd w=0.5e-6 l=137.6u m=1 b=0
xrnextn outn vref vss rppd w=0.5e-6 l=137.6u m=1 b=0
xrlossp outp vref vss rppd w=0.5e-6 l=196.7u m=1 b=0
xrlossn outn vref vss rppd w=0.5e-6 l=196.7u m=1 b=0
xcintp outp vref cap_cmim w=23.52u l=23.52u m=1
xcintn outn vref cap_cmim w=23.52u l=23.52u m=1

.control
set num_threads=1
set filetype=binary

* gain at 100 kHz sets the tone for the wanted differential swing
op
set target = "$&v(swing)"
ac lin 1 100k 100k
let gain = abs(v(outp) - v(outn))
let gain_db = db(gain)
let drive = $target / gain
echo "gain_100k_db = $&gain_db"
alterparam tone_vpk = $&drive
reset

* 32 periods to settle, two measured
save v(outp) v(outn)
tran 10n 340u 319.9u 10n
write ota_distortion.raw v(outp) v(outn)
.endc
.end
