decode bench: every code up and down, select count, pattern, delay and steady swing

* ------------------------------------------------------------------------------
* decode.sp              decode bench over every code and the coarse steps
* ------------------------------------------------------------------------------

.options method=trap
.param tcode=4n tedge=80p t0=2n lead=150p swidth=540p

* ---- supply -------------------------------------------------------------------
vdd    vdd    0    {vdd}

* ---- strobe, 540 ps wide, every 4 ns ---------------------------------------------
* Each code step comes 150 ps after a strobe, as from retime's second rank, and
* decode loads its selects on the strobe after that.
vstrobe sstrobe 0  pulse(0 {vdd} {t0-lead-tedge/2} {tedge} {tedge} {swidth-tedge} {tcode})
rstrobe sstrobe strobe 500

* ---- code, one step every 4 ns ---------------------------------------------------
* The up bank counts 0 to 31 and wraps to 0. The down bank is the up bank one
* step later and inverted, so it also shows code 0 in step 32 and then counts
* 31 down to 0. dir hands over in the middle of step 32, where both agree.
va0    a0     0    pulse({vdd} 0 {t0+1*tcode-tedge/2}  {tedge} {tedge} {1*tcode-tedge}  {2*tcode})
va1    a1     0    pulse({vdd} 0 {t0+2*tcode-tedge/2}  {tedge} {tedge} {2*tcode-tedge}  {4*tcode})
va2    a2     0    pulse({vdd} 0 {t0+4*tcode-tedge/2}  {tedge} {tedge} {4*tcode-tedge}  {8*tcode})
va3    a3     0    pulse({vdd} 0 {t0+8*tcode-tedge/2}  {tedge} {tedge} {8*tcode-tedge}  {16*tcode})
va4    a4     0    pulse({vdd} 0 {t0+16*tcode-tedge/2} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
vb0    b0     0    pulse(0 {vdd} {t0+2*tcode-tedge/2}  {tedge} {tedge} {1*tcode-tedge}  {2*tcode})
vb1    b1     0    pulse(0 {vdd} {t0+3*tcode-tedge/2}  {tedge} {tedge} {2*tcode-tedge}  {4*tcode})
vb2    b2     0    pulse(0 {vdd} {t0+5*tcode-tedge/2}  {tedge} {tedge} {4*tcode-tedge}  {8*tcode})
vb3    b3     0    pulse(0 {vdd} {t0+9*tcode-tedge/2}  {tedge} {tedge} {8*tcode-tedge}  {16*tcode})
vb4    b4     0    pulse(0 {vdd} {t0+17*tcode-tedge/2} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
vdir   dir    0    pwl(0 0 {t0+32.5*tcode} 0 {t0+32.5*tcode+tedge} 1)
bs0    s0     0    v = v(a0) + (v(b0) - v(a0)) * v(dir)
bs1    s1     0    v = v(a1) + (v(b1) - v(a1)) * v(dir)
bs2    s2     0    v = v(a2) + (v(b2) - v(a2)) * v(dir)
bs3    s3     0    v = v(a3) + (v(b3) - v(a3)) * v(dir)
bs4    s4     0    v = v(a4) + (v(b4) - v(a4)) * v(dir)

* Every bit is driven by an inverter the size of the retime output stage.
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

xdut   code0 code1 code2 code3 code4 strobe
+      sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+      vdd 0  decode

* ---- loads, two steering-switch gates each (estimate) ----------------------------
* retime's strobe inverter and the wire between the two cells (estimate)
clstrobe strobe 0  7f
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
tran 2p 268n 0 10p

let vhalf = vecmax(v(vdd)) / 2
let tcode = 4n
let t0 = 2n
let lead = 150p
let pattern_errors = 0
let count_errors = 0
let missing = 0
let delay_worst = 0
let glitch_worst = 0
let glitch_15_16 = -1
let glitch_16_15 = -1
let glitch_31_0 = -1
let glitch_0_31 = -1

* ---- one code a step: 0 to 31, 0, then 31 down to 0 -------------------------------
* The selects of a step are loaded on the strobe after its code change, so each
* step is watched from just before that strobe to just before the next, which
* takes in the next code change too. Delay runs from the strobe to the last
* crossing of each select that changes. The largest swing of a select that keeps
* its level, over every step, is steady_glitch_worst_mv. The steps 15 to 16,
* 16 to 15, 31 to 0 and 0 to 31, where all five code bits change, are also
* printed alone.
let k = 0
while k lt 65
  let turn = k - 32 * floor(k / 32)
  let code = turn + (k gt 32) * (32 - 2 * turn - 32 * (k eq 64))
  let turn = k - 1 - 32 * floor((k - 1) / 32)
  let previous = turn + (k gt 33) * (32 - 2 * turn)
  let fine = code - 16 * floor(code / 16)
  let coarse = floor(code / 16)
  let previous_fine = previous - 16 * floor(previous / 16)
  let previous_coarse = floor(previous / 16)
  let load = t0 + (k + 1) * tcode - lead
  let start = load - 0.3n
  let sample = load + 3.5n
  let high = 0
  let step_glitch = 0
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let expect = (($i lt fine) + coarse) - 2 * ($i lt fine) * coarse
    let before = (($i lt previous_fine) + previous_coarse) - 2 * ($i lt previous_fine) * previous_coarse
    let level = -99
    meas tran level find v(sel$i) at=$&sample > /dev/null
    let missing = missing + (level lt -1)
    let bit = level gt vhalf
    let high = high + bit
    let pattern_errors = pattern_errors + (bit ne expect)
    if k gt 0
      if expect ne before
        let first = -1
        let last = -1
        meas tran first when v(strobe)=$&vhalf rise=1 from=$&start to=$&sample > /dev/null
        meas tran last when v(sel$i)=$&vhalf cross=LAST from=$&start to=$&sample > /dev/null
        let missing = missing + (first lt 0) + (last lt 0)
        let delay = last - first
        if delay gt delay_worst
          let delay_worst = delay
        end
      else
        let top = -99
        let bottom = 99
        meas tran top max v(sel$i) from=$&start to=$&sample > /dev/null
        meas tran bottom min v(sel$i) from=$&start to=$&sample > /dev/null
        let missing = missing + (top lt -1) + (bottom gt 90)
        let glitch = expect * (2 * vhalf - bottom) + (1 - expect) * top
        if glitch gt step_glitch
          let step_glitch = glitch
        end
      end
    end
  end
  if step_glitch gt glitch_worst
    let glitch_worst = step_glitch
  end
  if (previous eq 15) * (code eq 16)
    let glitch_15_16 = step_glitch
  end
  if (previous eq 16) * (code eq 15)
    let glitch_16_15 = step_glitch
  end
  if (previous eq 31) * (code eq 0) * (k gt 0)
    let glitch_31_0 = step_glitch
  end
  if (previous eq 0) * (code eq 31)
    let glitch_0_31 = step_glitch
  end
  let n_q = code - 2 * (code - 16) * (code gt 16)
  let count_errors = count_errors + (high ne n_q)
  if k lt 32
    echo "sel_high_c$&k = $&high"
  end
  let k = k + 1
end

* A coarse step that never came leaves its swing at -1.
let unstepped = (glitch_15_16 lt 0) + (glitch_16_15 lt 0) + (glitch_31_0 lt 0) + (glitch_0_31 lt 0)
if missing + unstepped gt 0
  echo "error: $&missing measures of the select levels or edges failed, $&unstepped coarse steps not run"
  quit 1
end

let delay_worst_ps = delay_worst * 1e12
let glitch_worst_mv = glitch_worst * 1e3
let glitch_15_16_mv = glitch_15_16 * 1e3
let glitch_16_15_mv = glitch_16_15 * 1e3
let glitch_31_0_mv = glitch_31_0 * 1e3
let glitch_0_31_mv = glitch_0_31 * 1e3
echo "pattern_errors = $&pattern_errors"
echo "count_errors = $&count_errors"
echo "select_delay_worst_ps = $&delay_worst_ps"
echo "steady_glitch_15_16_mv = $&glitch_15_16_mv"
echo "steady_glitch_16_15_mv = $&glitch_16_15_mv"
echo "steady_glitch_31_0_mv = $&glitch_31_0_mv"
echo "steady_glitch_0_31_mv = $&glitch_0_31_mv"
echo "steady_glitch_worst_mv = $&glitch_worst_mv"
shell tclsh $ROOT/scripts/cpu_minutes.tcl
.endc

.end
