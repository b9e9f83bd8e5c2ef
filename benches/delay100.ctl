* 100 kHz group delay of the filter at the applied code, into $delay100
ac lin 5 98k 102k
let gd = -deriv(cph((v(outp) - v(outn)) / (v(inp) - v(inn)))) / (2 * pi)
meas ac gd100 find gd at=100k
set delay100 = "$&gd100"
destroy all
