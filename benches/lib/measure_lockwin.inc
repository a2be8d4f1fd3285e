* ----------------------------------------------------------------------------
* measure_lockwin.inc  slip flags, window and held pulses
* ----------------------------------------------------------------------------

* The deck sets errors (ns, one a reference edge, positive for a late fb),
* tfirst and tref (the reference edges), and theld (start of the held
* check, 0 for none).

let half   = v(vdd)[0] / 2
let low    = v(vdd)[0] * 0.2
let high   = v(vdd)[0] * 0.8
let nerr   = length(errors)
let taken  = vector(nerr + 1) * 0
let fails  = 0
let missed = 0
let falses = 0
let longup = 0
let longdn = 0
let short  = 0
let winup  = 1000
let windn  = 1000

let k = 0
while k lt nerr
  let e     = errors[k]
  let tedge = tfirst + k * tref

  * fb must sit at the listed error from ref, within 30 ps
  let ta = tedge - tref / 4
  let tb = tedge + tref / 4
  let tc = tedge + e * 1n - 0.25n
  let td = tedge + e * 1n + 0.25n
  let tr = -1
  let tf = -1
  meas tran tr when v(ref)=$&half rise=1 from=$&ta to=$&tb
  meas tran tf when v(fb)=$&half rise=1 from=$&tc to=$&td
  if (tr lt 0) or (tf lt 0)
    echo "error: no ref or fb edge at reference edge $&k"
    quit 1
  end
  if abs(tf - tr - e * 1n) gt 30e-12
    echo "error: fb edge $&k is off its listed error of $&e ns"
    quit 1
  end

  * A late fb is flagged after this ref edge falls, an early fb after the
  * fall before it, so each is read at the next rising edge. Where the
  * sign turns, a late and an early fb share a read, which is allowed only
  * if both are 1 ns or less, and a flag there counts once.
  let r = k + 1
  if e lt 0
    let r = k
  end
  let shortone = abs(e) le 1.001
  let shared = 0
  if taken[r] gt 0
    if (taken[r] gt 1) or (shortone eq 0)
      echo "error: two errors share the read before reference edge $&r"
      quit 1
    end
    let shared = 1
  end
  let taken[r] = 2 - shortone
  let tread = tfirst + r * tref - 0.5n
  let level = -1000
  meas tran level find v(slip) at=$&tread
  if level lt -100
    echo "error: slip not read at reference edge $&r"
    quit 1
  end
  if (level gt low) and (level lt high)
    echo "error: slip between levels at reference edge $&r"
    quit 1
  end
  let flagged = (level gt half) and (shared eq 0)

  if shortone
    let short = short + 1
    if flagged
      let falses = falses + 1
    end
  end
  if e ge 4.499
    let longup = longup + 1
  end
  if e le -4.499
    let longdn = longdn + 1
  end
  if (abs(e) ge 4.499) and (flagged eq 0)
    let missed = missed + 1
  end
  if flagged and (e gt 0) and (e lt winup)
    let winup = e
  end
  if flagged and (e lt 0) and (-e lt windn)
    let windn = -e
  end
  let k = k + 1
end

if (longup eq 0) or (longdn eq 0) or (short eq 0)
  echo "error: the errors hold no 4.5 ns case of each sign or none of 1 ns or less"
  quit 1
end

echo "missed_flags = $&missed"
echo "false_flags = $&falses"

* no up or dn pulse while held
if theld gt 0
  let tlast = time[length(time) - 1]
  let upheld = -1
  let dnheld = -1
  meas tran upheld max v(up) from=$&theld to=$&tlast
  meas tran dnheld max v(dn) from=$&theld to=$&tlast
  if (upheld lt 0) or (dnheld lt 0)
    echo "error: up or dn not read while held"
    quit 1
  end
  let held = (upheld gt half) + (dnheld gt half)
  echo "held_pulses = $&held"
end

* shortest error of each sign that flags
if (winup gt 999) or (windn gt 999)
  echo "error: no error of one sign flags"
  quit 1
end
let winmin = winup
let winmax = windn
if windn lt winup
  let winmin = windn
  let winmax = winup
end
echo "window_up_ns = $&winup"
echo "window_dn_ns = $&windn"
echo "window_min_ns = $&winmin"
echo "window_max_ns = $&winmax"
