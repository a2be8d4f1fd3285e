stiquad lockwin bench
* ----------------------------------------------------------------------------
* lockwin.sp  slip flags at both signs of phase error
* ----------------------------------------------------------------------------

* ============================================================================
* Supply
* ============================================================================

vdd     vdd     0       {vdd}

* ============================================================================
* Reference and feedback through kit buffers
* ============================================================================

* fb edges sit at these errors from the reference, one a cycle:
* 0 0 +1.0 0 -1.0 +3.5 0 -3.5 0 +0.3 -0.3 +3.5 0 -3.5 0 ns, then with the
* phase detector held: +3.5 0 -3.5 +1.0 ns.
* A positive error is a late fb, so up is the long pulse.
vrefs   refs    0       pulse(0 {vdd} 4n 30p 30p 3.97n 8n)
vfbs    fbs     0       pwl(0 0 4.00n 0 4.03n {vdd} 5.50n {vdd} 5.53n 0
+                           12.00n 0 12.03n {vdd} 13.50n {vdd} 13.53n 0
+                           21.00n 0 21.03n {vdd} 22.50n {vdd} 22.53n 0
+                           28.00n 0 28.03n {vdd} 29.50n {vdd} 29.53n 0
+                           35.00n 0 35.03n {vdd} 36.50n {vdd} 36.53n 0
+                           47.50n 0 47.53n {vdd} 49.00n {vdd} 49.03n 0
+                           52.00n 0 52.03n {vdd} 53.50n {vdd} 53.53n 0
+                           56.50n 0 56.53n {vdd} 58.00n {vdd} 58.03n 0
+                           68.00n 0 68.03n {vdd} 69.50n {vdd} 69.53n 0
+                           76.30n 0 76.33n {vdd} 77.80n {vdd} 77.83n 0
+                           83.70n 0 83.73n {vdd} 85.20n {vdd} 85.23n 0
+                           95.50n 0 95.53n {vdd} 97.00n {vdd} 97.03n 0
+                          100.00n 0 100.03n {vdd} 101.50n {vdd} 101.53n 0
+                          104.50n 0 104.53n {vdd} 106.00n {vdd} 106.03n 0
+                          116.00n 0 116.03n {vdd} 117.50n {vdd} 117.53n 0
+                          127.50n 0 127.53n {vdd} 129.00n {vdd} 129.03n 0
+                          132.00n 0 132.03n {vdd} 133.50n {vdd} 133.53n 0
+                          136.50n 0 136.53n {vdd} 138.00n {vdd} 138.03n 0
+                          149.00n 0 149.03n {vdd} 150.50n {vdd} 150.53n 0)
xbref   ref     refs    vdd     0       sg13g2_buf_4
xbfb    fb      fbs     vdd     0       sg13g2_buf_4

* hold from 120 ns, between the last free cycle and the first held one
vholds  holds   0       pwl(0 0 120n 0 120.05n {vdd})
xbhold  hold    holds   vdd     0       sg13g2_buf_1

* ============================================================================
* Phase detector, window and their loads
* ============================================================================

xpfd    ref fb hold up upb dn dnb vdd 0 pfd
xwin    ref up dn slip vdd 0 lockwin

* pump switch gates as the pump presents them
cup     up      0       30f
cupb    upb     0       30f
cdn     dn      0       30f
cdnb    dnb     0       30f

* logic input
xload   slipb   slip    vdd     0       sg13g2_inv_1

.options method=trap

.control
tran 10p 156n

* slip of cycle k is read at the next reference edge, 8 ns after its own
compose expected values 0 0 0 0 0 1 0 1 0 0 0 1 0 1 0
let half = v(vdd)[0] / 2
let missed = 0
let spurious = 0
let k = 0
while k < 15
  let tread = 4n + k*8n + 7.5n
  let level = -1000
  meas tran level find v(slip) at=$&tread
  if level lt -100
    echo "error: slip not read in cycle $&k"
    quit 1
  end
  let flagged = level gt half
  let wanted = expected[k]
  if flagged and (wanted eq 0)
    let spurious = spurious + 1
  end
  if (flagged eq 0) and (wanted eq 1)
    let missed = missed + 1
  end
  let k = k + 1
end

* no up or dn pulse while held
let held = 0
meas tran upheld max v(up) from=124.2n to=156n
meas tran dnheld max v(dn) from=124.2n to=156n
if upheld gt half
  let held = held + 1
end
if dnheld gt half
  let held = held + 1
end

echo "missed_flags = $&missed"
echo "false_flags = $&spurious"
echo "held_pulses = $&held"
.endc

.end
