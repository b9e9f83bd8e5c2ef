* Single-ended double injection with the series source $vs (driver side positive) and $is (into
* the load side). Writes loop_{$name}_v.raw and loop_{$name}_i.raw with the driver-side voltage at
* $lv and the current through $vs.
alter @{$vs}[acmag] = 1
ac dec 20 1k 2g
let vl = v({$lv})
let il = i({$vs})
write loop_{$name}_v.raw vl il
destroy all
alter @{$vs}[acmag] = 0

alter @{$is}[acmag] = 1
ac dec 20 1k 2g
let vl = v({$lv})
let il = i({$vs})
write loop_{$name}_i.raw vl il
destroy all
alter @{$is}[acmag] = 0
