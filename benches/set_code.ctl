* Trim pins to the code $at, through the bench's own trim sources
* alter takes effect at the next analysis, where alterparam needs a reset that rebuilds the whole
* netlist (about 2.6 s of the filter's 10 s operating point).
let level = @vddd[dc]
let bit = level * (floor($at / 1) - 2 * floor($at / 2))
alter vt0 dc = $&bit
let bit = level * (floor($at / 2) - 2 * floor($at / 4))
alter vt1 dc = $&bit
let bit = level * (floor($at / 4) - 2 * floor($at / 8))
alter vt2 dc = $&bit
let bit = level * (floor($at / 8) - 2 * floor($at / 16))
alter vt3 dc = $&bit
let bit = level * (floor($at / 16) - 2 * floor($at / 32))
alter vt4 dc = $&bit
let bit = level * (floor($at / 32) - 2 * floor($at / 64))
alter vt5 dc = $&bit
