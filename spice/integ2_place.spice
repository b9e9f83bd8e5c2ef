* integ2_place: the drawn I2 joined as in the filter, with its loop probe
.subckt integ2_place pp pn mp mn outp outn vcm ibn vc1 vc2 pwr_on pwr_on_b vdd vss
Xcore pp pn mp mn oap oan outp outn vcm ibn vc1 vc2 pwr_on pwr_on_b vdd vss integ2

* Loop probe, zero in operation. The loop bench sets AC on these to break the loop in place.
Vprobep oap outp 0
Vproben oan outn 0
Iprobep vss outp 0
Iproben vss outn 0
.ends integ2_place
