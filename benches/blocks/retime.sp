retime bench: code steps with the reference falling edge near the strobe

* ------------------------------------------------------------------------------
* retime.sp              code steps around the strobe hazard
* ------------------------------------------------------------------------------

.options method=trap
.param per=4n duty=0.5 tr0=1n tedge=80p swidth=500p

* ---- supply -------------------------------------------------------------------
vdd    vdd    0    {vdd}

* ---- reference, 250 MHz -------------------------------------------------------
vref   sref   0    pulse(0 {vdd} {tr0-tedge/2} {tedge} {tedge} {duty*per-tedge} {per})
rref   sref   ref  100

* ---- phase, high from the 2nd to the 4th reference edge of each logic cycle -----
vph    sph    0    pulse(0 {vdd} {tr0+per+150p-tedge/2} {tedge} {tedge} {2*per-tedge} {4*per})
rph    sph    phase  1k

* ---- strobes, reference falling 125 ps before, with and 125 ps after ------------
vs1    ss1    0    pulse(0 {vdd} {tr0+duty*per+125p-tedge/2} {tedge} {tedge} {swidth-tedge} {per})
vs2    ss2    0    pulse(0 {vdd} {tr0+duty*per-tedge/2}      {tedge} {tedge} {swidth-tedge} {per})
vs3    ss3    0    pulse(0 {vdd} {tr0+duty*per-125p-tedge/2} {tedge} {tedge} {swidth-tedge} {per})
rs1    ss1    strobe_lead125  500
rs2    ss2    strobe_lead0    500
rs3    ss3    strobe_lag125   500

* ---- code 7 8 7 23 24 15 16 31 0, 0.3 ns after every logic clock ---------
vd0    sd0    0    pwl(0n {vdd} 17.26n {vdd} 17.34n 0 33.26n 0 33.34n {vdd} 65.26n {vdd} 65.34n 0
+                      81.26n 0 81.34n {vdd} 97.26n {vdd} 97.34n 0 113.26n 0 113.34n {vdd} 129.26n {vdd} 129.34n 0)
vd1    sd1    0    pwl(0n {vdd} 17.26n {vdd} 17.34n 0 33.26n 0 33.34n {vdd} 65.26n {vdd} 65.34n 0
+                      81.26n 0 81.34n {vdd} 97.26n {vdd} 97.34n 0 113.26n 0 113.34n {vdd} 129.26n {vdd} 129.34n 0)
vd2    sd2    0    pwl(0n {vdd} 17.26n {vdd} 17.34n 0 33.26n 0 33.34n {vdd} 65.26n {vdd} 65.34n 0
+                      81.26n 0 81.34n {vdd} 97.26n {vdd} 97.34n 0 113.26n 0 113.34n {vdd} 129.26n {vdd} 129.34n 0)
vd3    sd3    0    pwl(0n 0 17.26n 0 17.34n {vdd} 33.26n {vdd} 33.34n 0 65.26n 0 65.34n {vdd}
+                      97.26n {vdd} 97.34n 0 113.26n 0 113.34n {vdd} 129.26n {vdd} 129.34n 0)
vd4    sd4    0    pwl(0n 0 49.26n 0 49.34n {vdd} 81.26n {vdd} 81.34n 0 97.26n 0 97.34n {vdd}
+                      129.26n {vdd} 129.34n 0)
rd0    sd0    d0   1k
rd1    sd1    d1   1k
rd2    sd2    d2   1k
rd3    sd3    d3   1k
rd4    sd4    d4   1k

* ---- three retimers, one for each strobe placement --------------------------------
xlead125  d0 d1 d2 d3 d4 ref phase strobe_lead125
+         q_lead125_0 q_lead125_1 q_lead125_2 q_lead125_3 q_lead125_4 vdd 0  retime
xlead0    d0 d1 d2 d3 d4 ref phase strobe_lead0
+         q_lead0_0 q_lead0_1 q_lead0_2 q_lead0_3 q_lead0_4 vdd 0  retime
xlag125   d0 d1 d2 d3 d4 ref phase strobe_lag125
+         q_lag125_0 q_lag125_1 q_lag125_2 q_lag125_3 q_lag125_4 vdd 0  retime

* ---- loads, decode inputs and pfdc coarse (estimate) ------------------------------
cl10   q_lead125_0  0  12f
cl11   q_lead125_1  0  12f
cl12   q_lead125_2  0  12f
cl13   q_lead125_3  0  12f
cl14   q_lead125_4  0  12f
cl20   q_lead0_0    0  12f
cl21   q_lead0_1    0  12f
cl22   q_lead0_2    0  12f
cl23   q_lead0_3    0  12f
cl24   q_lead0_4    0  12f
cl30   q_lag125_0   0  12f
cl31   q_lag125_1   0  12f
cl32   q_lag125_2   0  12f
cl33   q_lag125_3   0  12f
cl34   q_lag125_4   0  12f
* retime ref input and one clkdiv4 input (estimate)
clref  ref    0    8f

.control
set num_threads=1
compose codes values 7 8 7 23 24 15 16 31 0
let dt = 5p
let hold = 16n
let period = 4n
let torn_all = 0
let glitch_all = 0
let latency_max = 0
let latency_min = 100

* Reference duty of 45% and 55% runs only at the low supply, the setup corner.
foreach duty 0.5 0.45 0.55
 let active = 1
 if $duty ne 0.5
  let active = vecmax(v(vdd)) lt 1.75
 end
 if active eq 1
  alterparam duty = $duty
  reset
  tran 5p 162n 0 20p
  linearize
  let vh = vecmax(v(vdd)) / 2
  let offset_lead125 = 125p
  let offset_lead0 = 0
  let offset_lag125 = -125p
  let torn_duty = 0
  let glitch_duty = 0

  foreach inst lead125 lead0 lag125
    let offset = offset_{$inst}
    let n = 0
    foreach step 7_8 8_7 7_23 23_24 24_15 15_16 16_31 31_0
      let n = n + 1
      let old = codes[n - 1]
      let new = codes[n]
      let change = 1n + n * hold + 0.3n
      let first = floor(change / dt)
      let final = floor((change + hold) / dt) - 1

* ---- transitions of every q line in the window -------------------------------------
      let glitches = 0
      let excursion = 0
      let last = first
      foreach bit 0 1 2 3 4
        let weight = 2^$bit
        let before = floor(old / weight) - 2 * floor(old / (2 * weight))
        let after = floor(new / weight) - 2 * floor(new / (2 * weight))
        let level = v(q_{$inst}_$bit)[first, final]
        let logic = level gt vh
        let edges = logic[1, final - first] - logic[0, final - first - 1]
        let count = floor(mean(abs(edges)) * length(edges) + 0.5)
        let glitches = glitches + abs(count - abs(after - before))
        if count gt 0
          let index = vector(length(edges))
          let place = vecmax(index * abs(edges)) + first
          if place gt last
            let last = place
          end
        end
        if before eq after
          let swing = before * (2 * vh - vecmin(level)) + (1 - before) * vecmax(level)
          if swing gt excursion
            let excursion = swing
          end
        end
      end

* ---- code at the end of every quiet half (strobe + 1 ns) ---------------------------
* A code other than the old or the new one, or the old code once the new one has
* been seen, counts as a torn sample.
      let torn = 0
      let seen_new = 0
      let k = 0
      while k lt 80
        let sample = 1n + $duty * period + offset + k * period + 1n
        if sample gt change
          if sample lt change + hold
            let at = floor(sample / dt)
            let value = 0
            foreach bit 0 1 2 3 4
              let value = value + (v(q_{$inst}_$bit)[at] gt vh) * 2^$bit
            end
            let torn = torn + (value ne old) * (value ne new) + (value eq old) * seen_new * (old ne new)
            if value eq new
              let seen_new = 1
            end
          end
        end
        let k = k + 1
      end

* Latency runs from the code change to the last q crossing, in reference cycles.
      let latency = (last * dt - change) / period
      let excursion_mv = excursion * 1e3
      let torn_duty = torn_duty + torn
      let glitch_duty = glitch_duty + glitches
      if latency gt latency_max
        let latency_max = latency
      end
      if latency lt latency_min
        let latency_min = latency
      end
      if $duty eq 0.5
        echo "torn_{$inst}_$step = $&torn"
        echo "glitches_{$inst}_$step = $&glitches"
        echo "latency_cycles_{$inst}_$step = $&latency"
        echo "steady_excursion_mv_{$inst}_$step = $&excursion_mv"
      end
    end
  end
  let duty_pct = $duty * 100
  echo "duty_pct = $&duty_pct"
  echo "torn_duty = $&torn_duty"
  echo "glitches_duty = $&glitch_duty"
  let torn_all = torn_all + torn_duty
  let glitch_all = glitch_all + glitch_duty
 end
end

echo "torn_total = $&torn_all"
echo "glitches_total = $&glitch_all"
echo "latency_max_cycles = $&latency_max"
echo "latency_min_cycles = $&latency_min"
shell tclsh $ROOT/scripts/cpu_minutes.tcl
.endc

.end
