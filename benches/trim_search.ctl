* Trim search: the pair of neighbouring codes around the 100 kHz target delay, then the nearer one.
* The delay falls as the code rises. Each evaluation is an operating point of the whole filter
* (about 10 s), so the next code is the secant through the nearest codes on either side of the
* target. While one side is still unknown it extrapolates through the last two codes, or steps at
* 0.8% of delay a code from the first. That takes three to five evaluations where a bisection
* takes eight, and it picks the same code.
* Leaves the code in $code, applied to the trim sources, and each delay it evaluated in the vector
* searched (0 where it did not evaluate).
* The target sits 0.27% under 0.75 us: a held code's delay rises by up to 0.8% as the part leaves
* 27 C and 3.3 V, so this centres the part's delay over temperature and supply in the 1% window.
set target = 0.748e-6
let searched = vector(64) * 0
let lo = -1
let hi = 64
let dlo = 0
let dhi = 0
let last = -1
let dlast = 0
let next = 32
let evaluations = 0
while hi - lo > 1
  if evaluations >= 12
    echo "trim search: no pair of codes around the target after 12 evaluations"
    quit 1
  end
  set next = "$&next"
  set at = $next
  .include $ROOT/benches/set_code.ctl
  .include $ROOT/benches/delay100.ctl
  if $delay100 <= 0
    echo "trim search: no delay at code $next"
    quit 1
  end
  let searched[$next] = $delay100
  let evaluations = evaluations + 1
  let slope = 0
  if last >= 0
    let slope = (dlast - $delay100) / ($next - last)
  end
  let last = $next
  let dlast = $delay100
  if $delay100 > $target
    let lo = $next
    let dlo = $delay100
  else
    let hi = $next
    let dhi = $delay100
  end

  * next code, kept strictly inside the pair
  if slope <= 0
    let slope = 0.008 * $target
  end
  if lo >= 0 & hi <= 63
    let next = floor(lo + (dlo - $target) / (dlo - dhi) * (hi - lo) + 0.5)
    let next = min(max(next, lo + 1), hi - 1)
  else
    if lo >= 0
      let next = lo + floor((dlo - $target) / slope + 0.5)
      let next = min(max(next, lo + 1), 63)
    else
      let next = hi - floor(($target - dhi) / slope + 0.5)
      let next = max(min(next, hi - 1), 0)
    end
  end
end

* the delay must fall at every code the search tried, or the pair means nothing
let at = 0
let previous = 0
while at < 64
  if searched[at] > 0
    if previous > 0 & searched[at] >= previous
      echo "trim search: the delay does not fall with the code at code $&at"
      quit 1
    end
    let previous = searched[at]
  end
  let at = at + 1
end

* the nearer of the pair; past either end of the string, the end code
if hi > 63
  let found = lo
else
  if lo < 0
    let found = hi
  else
    let miss_lo = abs(dlo - $target)
    let miss_hi = abs(dhi - $target)
    if miss_lo < miss_hi
      let found = lo
    else
      let found = hi
    end
  end
end
set code = "$&found"
set at = $code
.include $ROOT/benches/set_code.ctl
