vco bench, band table, Kvco and vctrl capacitance
* ------------------------------------------------------------------------------
* vco.sp                 oscillator band table and tuning gain
* ------------------------------------------------------------------------------
.include $ROOT/spice/coil.spice
.options method=trap
.param supply_run = {vdd}

* ---- supply, coil and centre-tap ammeter -------------------------------------
vsup    vdd      0        {supply_run}
vtail   vdd      ct       0
xcoil   tankp    tankn    ct       0        coil

* ---- oscillator and its load -------------------------------------------------
xvco    tankp    tankn    vctrl    band0    band1    band2    ibias    vdd 0   vco
xc2c    tankp    tankn    clk      vdd      0        cml2cmos
xbuf    clk      clk_out  div      vdd      0        clkbuf
* fabric load, and an estimate of the div2 clock input
cfabric clk_out  0        200f
cdiv    div      0        10f

* ---- bias current, standing in for the bias block ----------------------------
ibias   vdd      ibias    100u
rbias   vdd      ibias    500k
cbias   ibias    0        100f

* ---- band bits and vctrl through source resistors ----------------------------
vband0  bsrc0    0        0
vband1  bsrc1    0        0
vband2  bsrc2    0        0
rband0  bsrc0    band0    1k
rband1  bsrc1    band1    1k
rband2  bsrc2    band2    1k
vtune   csrc     0        0.85
* The step only falls inside the longer capacitance run.
vstep   cstep    csrc     pulse(0 20m 24n 50p 50p 1 2)
rctrl   cstep    vctrl    1k

* A small offset on the tank starts the oscillation at once. It is written from
* the run's supply: an offset from another supply starts the tank off its
* common mode, which the coupling capacitors carry onto the varactor nodes,
* and the frequency read at 12 to 22 ns moves by about 9 MHz per 90 mV.
.ic v(tankp)={supply_run+0.02} v(tankn)={supply_run-0.02}

.control
set num_threads=1

* ---- run settings ------------------------------------------------------------
* Each run is 22 ns at 5 ps steps. Frequency comes from 15 periods after 12 ns,
* and a run counts as failed unless the swing at its end is above 50 mV and has
* not decayed, so a ringing tank that never started is never measured.
* Every result is kept in the const plot, because each tran opens a new plot.
* Measures go to /dev/null, so only the figures below are printed.
setplot const
let window_low = 0.45
let window_high = 1.25
let target = 2.0e9
let failures = 0

op
let measured = v(vdd)
set supply = "$&measured"
setplot const
destroy all
let vsupply = $supply
let f_low = vector(8)
let f_high = vector(8)

* ---- band table --------------------------------------------------------------
let band = 0
while band < 8
  let bit2 = floor(band / 4)
  let bit1 = floor((band - 4 * bit2) / 2)
  let bit0 = band - 4 * bit2 - 2 * bit1
  let level0 = bit0 * vsupply
  let level1 = bit1 * vsupply
  let level2 = bit2 * vsupply
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2

  alter vtune dc = $&window_low
  tran 5p 22n 0 5p
  let vd = v(tankp) - v(tankn)
  meas tran edge_first when vd=0 rise=1 td=12n > /dev/null
  meas tran edge_last when vd=0 rise=16 td=12n > /dev/null
  meas tran swing_early max vd from=12n to=14n > /dev/null
  meas tran swing_late max vd from=20n to=22n > /dev/null
  let measured = 15 / (edge_last - edge_first)
  let alive = (swing_late gt 0.05) * (swing_late gt 0.9 * swing_early)
  set frequency = "$&measured"
  set running = "$&alive"
  setplot const
  destroy all
  let failures = failures + 1 - $running
  let f_low[$&band] = $frequency

  alter vtune dc = $&window_high
  tran 5p 22n 0 5p
  let vd = v(tankp) - v(tankn)
  meas tran edge_first when vd=0 rise=1 td=12n > /dev/null
  meas tran edge_last when vd=0 rise=16 td=12n > /dev/null
  meas tran swing_early max vd from=12n to=14n > /dev/null
  meas tran swing_late max vd from=20n to=22n > /dev/null
  let measured = 15 / (edge_last - edge_first)
  let alive = (swing_late gt 0.05) * (swing_late gt 0.9 * swing_early)
  set frequency = "$&measured"
  set running = "$&alive"
  setplot const
  destroy all
  let failures = failures + 1 - $running
  let f_high[$&band] = $frequency

  let value_low = f_low[$&band] / 1e9
  let value_high = f_high[$&band] / 1e9
  echo f{$&band}_low_ghz = $&value_low
  echo f{$&band}_high_ghz = $&value_high
  let band = band + 1
end

* ---- coverage and overlap ----------------------------------------------------
let fmin_ghz = vecmin(f_low) / 1e9
let fmax_ghz = vecmax(f_high) / 1e9
let overlap = 1e12
let band = 0
while band < 7
  let next = band + 1
  let shared = f_high[$&band] - f_low[$&next]
  if shared < overlap
    let overlap = shared
  end
  let band = band + 1
end
let overlap_mhz = overlap / 1e6

* ---- lock band, nearest the window centre ------------------------------------
let centre = (window_low + window_high) / 2
let lock_band = -1
let distance = 1e3
let estimate = centre
let band = 0
while band < 8
  let fl = f_low[$&band]
  let fh = f_high[$&band]
  if fl <= target
    if fh >= target
      let guess = window_low + (target - fl) / (fh - fl) * (window_high - window_low)
      if abs(guess - centre) < distance
        let distance = abs(guess - centre)
        let lock_band = band
        let estimate = guess
      end
    end
  end
  let band = band + 1
end
echo lock_band = $&lock_band

if lock_band >= 0
  let bit2 = floor(lock_band / 4)
  let bit1 = floor((lock_band - 4 * bit2) / 2)
  let bit0 = lock_band - 4 * bit2 - 2 * bit1
  let level0 = bit0 * vsupply
  let level1 = bit1 * vsupply
  let level2 = bit2 * vsupply
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2

* ---- Kvco at both ends of the lock window ------------------------------------
  let points = vector(4)
  let points[0] = 0.60
  let points[1] = 0.70
  let points[2] = 1.00
  let points[3] = 1.10
  let f_point = vector(4)
  let k = 0
  while k < 4
    let vpoint = points[$&k]
    alter vtune dc = $&vpoint
    tran 5p 22n 0 5p
    let vd = v(tankp) - v(tankn)
    meas tran edge_first when vd=0 rise=1 td=12n > /dev/null
    meas tran edge_last when vd=0 rise=16 td=12n > /dev/null
    meas tran swing_early max vd from=12n to=14n > /dev/null
    meas tran swing_late max vd from=20n to=22n > /dev/null
    let measured = 15 / (edge_last - edge_first)
    let alive = (swing_late gt 0.05) * (swing_late gt 0.9 * swing_early)
    set frequency = "$&measured"
    set running = "$&alive"
    setplot const
    destroy all
    let failures = failures + 1 - $running
    let f_point[$&k] = $frequency
    let k = k + 1
  end
  let kvco_low_mhz_per_v = (f_point[1] - f_point[0]) / 0.1 / 1e6
  let kvco_high_mhz_per_v = (f_point[3] - f_point[2]) / 0.1 / 1e6
  echo kvco_low_mhz_per_v = $&kvco_low_mhz_per_v
  echo kvco_high_mhz_per_v = $&kvco_high_mhz_per_v

* ---- lock voltage by two secant steps ----------------------------------------
  let kvco = (f_point[3] - f_point[0]) / 0.5
  let v_lock = estimate
  let k = 0
  while k < 2
    alter vtune dc = $&v_lock
    tran 5p 22n 0 5p
    let vd = v(tankp) - v(tankn)
    meas tran edge_first when vd=0 rise=1 td=12n > /dev/null
    meas tran edge_last when vd=0 rise=16 td=12n > /dev/null
    meas tran swing_early max vd from=12n to=14n > /dev/null
    meas tran swing_late max vd from=20n to=22n > /dev/null
    let measured = 15 / (edge_last - edge_first)
    let alive = (swing_late gt 0.05) * (swing_late gt 0.9 * swing_early)
    set frequency = "$&measured"
    set running = "$&alive"
    setplot const
    destroy all
    let failures = failures + 1 - $running
    let v_lock = v_lock + (target - $frequency) / kvco
    let k = k + 1
  end
  echo lock_vctrl_v = $&v_lock

* ---- vctrl capacitance, tail current and amplitude at lock -------------------
* A 20 mV step at 24 ns. Charge is summed over 16 whole periods on each side
* of the step, so the tank ripple on the vctrl current cancels.
  alter vtune dc = $&v_lock
  tran 5p 34n 0 5p
  let vd = v(tankp) - v(tankn)
  meas tran edge_a when vd=0 rise=1 td=14n > /dev/null
  meas tran edge_b when vd=0 rise=17 td=14n > /dev/null
  meas tran edge_c when vd=0 rise=1 td=23.4n > /dev/null
  meas tran edge_d when vd=0 rise=17 td=23.4n > /dev/null
  meas tran q_before integ i(vtune) from=$&edge_a to=$&edge_b > /dev/null
  meas tran q_after integ i(vtune) from=$&edge_c to=$&edge_d > /dev/null
  meas tran i_tail avg i(vtail) from=$&edge_a to=$&edge_b > /dev/null
  meas tran vd_max max vd from=$&edge_a to=$&edge_b > /dev/null
  meas tran vd_min min vd from=$&edge_a to=$&edge_b > /dev/null
  let charge = q_after - q_before * (edge_d - edge_c) / (edge_b - edge_a)
  let cvctrl_pf = abs(charge) / 20m * 1e12
  let tail_ma = i_tail * 1e3
  let amplitude_v = (vd_max - vd_min) / 2
  echo cvctrl_pf = $&cvctrl_pf
  echo tail_ma = $&tail_ma
  echo amplitude_v = $&amplitude_v
  setplot const
  destroy all

* ---- pushing at the lock point, supply 5 % either way ------------------------
* The band bits follow the supply, as the logic's outputs do. Each supply is
* set as the deck's parameter and the deck reset, so the tank's start follows
* it; a reset drops every alter, so vctrl is set again.
  let f_push = vector(2)
  let k = 0
  while k < 2
    let vpush = vsupply * (0.95 + 0.1 * k)
    let level0 = bit0 * vpush
    let level1 = bit1 * vpush
    let level2 = bit2 * vpush
    alterparam supply_run = $&vpush
    reset
    alter vtune dc = $&v_lock
    alter vband0 dc = $&level0
    alter vband1 dc = $&level1
    alter vband2 dc = $&level2
    tran 5p 22n 0 5p
    let vd = v(tankp) - v(tankn)
    meas tran edge_first when vd=0 rise=1 td=12n > /dev/null
    meas tran edge_last when vd=0 rise=16 td=12n > /dev/null
    meas tran swing_early max vd from=12n to=14n > /dev/null
    meas tran swing_late max vd from=20n to=22n > /dev/null
    let measured = 15 / (edge_last - edge_first)
    let alive = (swing_late gt 0.05) * (swing_late gt 0.9 * swing_early)
    set frequency = "$&measured"
    set running = "$&alive"
    setplot const
    destroy all
    let failures = failures + 1 - $running
    let f_push[$&k] = $frequency
    let k = k + 1
  end
  let pushing_mhz_per_v = (f_push[1] - f_push[0]) / (0.1 * vsupply) / 1e6
  echo pushing_mhz_per_v = $&pushing_mhz_per_v
end

* ---- judged figures ----------------------------------------------------------
* They are withheld when any run failed to oscillate, so the rows fail.
echo oscillation_failures = $&failures
if failures = 0
  echo fmin_ghz = $&fmin_ghz
  echo fmax_ghz = $&fmax_ghz
  echo overlap_mhz = $&overlap_mhz
end
shell tclsh $ROOT/scripts/cpu_minutes.tcl
.endc

.end
