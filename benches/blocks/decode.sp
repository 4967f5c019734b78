decode bench: all 32 codes, select count, pattern and delay

* ------------------------------------------------------------------------------
* decode.sp              decode bench over every code
* ------------------------------------------------------------------------------

.options method=trap
.param tcode=4n tedge=80p t0=2n

* ---- supply -------------------------------------------------------------------
vdd    vdd    0    {vdd}

* ---- code drivers, one code every 4 ns ------------------------------------------
* Every bit is driven by an inverter the size of the retime output stage.
vc0    s0     0    pulse({vdd} 0 {t0+1*tcode-tedge/2}  {tedge} {tedge} {1*tcode-tedge}  {2*tcode})
vc1    s1     0    pulse({vdd} 0 {t0+2*tcode-tedge/2}  {tedge} {tedge} {2*tcode-tedge}  {4*tcode})
vc2    s2     0    pulse({vdd} 0 {t0+4*tcode-tedge/2}  {tedge} {tedge} {4*tcode-tedge}  {8*tcode})
vc3    s3     0    pulse({vdd} 0 {t0+8*tcode-tedge/2}  {tedge} {tedge} {8*tcode-tedge}  {16*tcode})
vc4    s4     0    pulse({vdd} 0 {t0+16*tcode-tedge/2} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
xp0    code0  s0  vdd vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
xn0    code0  s0  0   0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
xp1    code1  s1  vdd vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
xn1    code1  s1  0   0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
xp2    code2  s2  vdd vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
xn2    code2  s2  0   0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
xp3    code3  s3  vdd vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
xn3    code3  s3  0   0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
xp4    code4  s4  vdd vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
xn4    code4  s4  0   0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.84

xdut   code0 code1 code2 code3 code4
+      sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+      vdd 0  decode

* ---- loads, two steering-switch gates each (estimate) ----------------------------
cl0    sel0   0    10f
cl1    sel1   0    10f
cl2    sel2   0    10f
cl3    sel3   0    10f
cl4    sel4   0    10f
cl5    sel5   0    10f
cl6    sel6   0    10f
cl7    sel7   0    10f
cl8    sel8   0    10f
cl9    sel9   0    10f
cl10   sel10  0    10f
cl11   sel11  0    10f
cl12   sel12  0    10f
cl13   sel13  0    10f
cl14   sel14  0    10f
cl15   sel15  0    10f

.control
set num_threads=1
tran 2p 136n 0 10p

let vhalf = vecmax(v(vdd)) / 2
let tcode = 4n
let t0 = 2n
let pattern_errors = 0
let count_errors = 0
let delay_worst = 0
let glitch_worst = 0

* ---- one code a period, the last period is the wrap from 31 to 0 ------------------
* Delay runs from code0, which changes at every step, to the last crossing of each
* select that changes. A select that keeps its level can still pulse at the steps
* 15 to 16 and 31 to 0, where all five bits change, and the largest such pulse is
* reported as steady_glitch_worst_mv.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let code = $k - 32 * floor($k / 32)
  let fine = code - 16 * floor(code / 16)
  let coarse = floor(code / 16)
  let previous = ($k - 1) - 32 * floor(($k - 1) / 32)
  let previous_fine = previous - 16 * floor(previous / 16)
  let previous_coarse = floor(previous / 16)
  let edge = t0 + $k * tcode
  let start = edge - 0.3n
  let sample = edge + 3.5n
  let high = 0
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let expect = (($i lt fine) + coarse) - 2 * ($i lt fine) * coarse
    let before = (($i lt previous_fine) + previous_coarse) - 2 * ($i lt previous_fine) * previous_coarse
    meas tran level find v(sel$i) at=$&sample > /dev/null
    let bit = level gt vhalf
    let high = high + bit
    let pattern_errors = pattern_errors + (bit ne expect)
    if $k gt 0
      if expect ne before
        meas tran first when v(code0)=$&vhalf cross=LAST from=$&start to=$&sample > /dev/null
        meas tran last when v(sel$i)=$&vhalf cross=LAST from=$&start to=$&sample > /dev/null
        let delay = last - first
        if delay gt delay_worst
          let delay_worst = delay
        end
      else
        meas tran top max v(sel$i) from=$&start to=$&sample > /dev/null
        meas tran bottom min v(sel$i) from=$&start to=$&sample > /dev/null
        let glitch = expect * (2 * vhalf - bottom) + (1 - expect) * top
        if glitch gt glitch_worst
          let glitch_worst = glitch
        end
      end
    end
  end
  let n_q = code - 2 * (code - 16) * (code gt 16)
  let count_errors = count_errors + (high ne n_q)
  if $k lt 32
    echo "sel_high_c$k = $&high"
  end
end

let delay_worst_ps = delay_worst * 1e12
let glitch_worst_mv = glitch_worst * 1e3
echo "pattern_errors = $&pattern_errors"
echo "count_errors = $&count_errors"
echo "select_delay_worst_ps = $&delay_worst_ps"
echo "steady_glitch_worst_mv = $&glitch_worst_mv"
.endc

.end
