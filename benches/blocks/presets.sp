presets bench: oscillator frequency at each calibration preset over the supply
* ------------------------------------------------------------------------------
* presets.sp             presets against the oscillator's tuning over supply
* ------------------------------------------------------------------------------
.include $ROOT/spice/coil.spice
.options method=trap
.param supply = {vdd}
.param level = 0.85

* The presets are fractions of vdd, and so are the three varactor bias levels
* of the oscillator (its R30 to R33 ladder). The deck holds vctrl at each
* preset level, (0.55 + 0.1 k) x vdd / 1.8 V, with the oscillator's tail
* current in proportion to the supply as the bias cell's tail share gives
* it, and runs the supply at 1.71, 1.8 and 1.89 V on the process,
* temperature and passives of the header. The bias deck shows the cell's
* buffer on those levels at each corner. A preset that follows the tuning
* curve gives the same frequency at every supply; the shift is printed in
* millivolts of vctrl, through the slope at 1.8 V between the neighbouring
* presets.

* ---- supply, coil and centre-tap ammeter -------------------------------------
vsup    vdd      0        {supply}
vtail   vdd      ct       0
xcoil   tankp    tankn    ct       0        coil

* ---- oscillator and its load, band 4 -----------------------------------------
xvco    tankp    tankn    vctrl    0        0        band2    ibias    vdd 0   vco
eband2  band2    0        vdd      0        1
xc2c    tankp    tankn    clk      vdd      0        cml2cmos
xbuf    clk      clk_out  div      vdd      0        clkbuf
* fabric load, and an estimate of the div2 clock input
cfabric clk_out  0        200f
cdiv    div      0        10f

* ---- tail current and preset level, both in proportion to the supply ---------
* 100 uA at 1.8 V, the tail share's value at tt; the preset through the filter
* switch's on-resistance, about 1 kOhm.
gbias   vdd      ibias    vdd      0        55.56u
cbias   ibias    0        100f
vpreset psrc     0        {level}
epreset plevel   0        vol='v(psrc) * v(vdd) / 1.8'
rpreset plevel   vctrl    1k

* A small offset on the tank starts the oscillation at once. It is written
* from the run's own supply, because an offset from the header's vdd starts
* the tank off its common mode at the other two supplies (that moved the
* frequency read at 1.71 V by 9 MHz).
.ic v(tankp)={supply+0.02} v(tankn)={supply-0.02}

.control
set num_threads=1

* ---- runs --------------------------------------------------------------------
* Each preset at each supply is its own operating point, from a reset of the
* deck with both parameters set, and a 22 ns run at 5 ps steps. The frequency
* is read over 15 periods after 12 ns, and a run fails unless the swing at its
* end is above 50 mV and has not decayed.
let supplies = vector(3)
let supplies[0] = 1.71
let supplies[1] = 1.8
let supplies[2] = 1.89
let presets = 8
let ghz = vector(24)
let failures = 0

let s = 0
while s < 3
  let supply = supplies[$&s]
  let k = 0
  while k < presets
    let level = 0.55 + 0.1 * k
    alterparam supply = $&supply
    alterparam level = $&level
    reset
    tran 5p 22n 0 5p
    let vd = v(tankp) - v(tankn)
    meas tran edge_first when vd=0 rise=1 td=12n > /dev/null
    meas tran edge_last when vd=0 rise=16 td=12n > /dev/null
    meas tran swing_early max vd from=12n to=14n > /dev/null
    meas tran swing_late max vd from=20n to=22n > /dev/null
    meas tran held avg v(vctrl) from=12n to=22n > /dev/null
    let measured = 15 / (edge_last - edge_first) / 1e9
    let alive = (swing_late gt 0.05) * (swing_late gt 0.9 * swing_early)
    set frequency = "$&measured"
    set running = "$&alive"
    set vctrl_held = "$&held"
    setplot const
    destroy all
    let failures = failures + 1 - $running
    let index = s * presets + k
    let ghz[$&index] = $frequency
    let millivolts = supply * 1000
    echo preset{$&k}_vdd{$&millivolts}_vctrl_v = $vctrl_held
    echo preset{$&k}_vdd{$&millivolts}_ghz = $frequency
    let k = k + 1
  end
  let s = s + 1
end

* ---- shift at each preset, in millivolts of vctrl ----------------------------
* The slope at 1.8 V comes from the two neighbouring presets (0.2 V apart),
* or from the one neighbour at the ends (0.1 V). A vector of any other length
* than three supplies of presets is an error, never a figure.
let count = length(ghz)
if count ne 3 * presets
  echo "error: presets.sp: $&count frequencies for 3 supplies of $&presets presets"
end
let shift_max = 0
let k = 0
while k < presets
  let below = k - 1 + (k eq 0)
  let above = k + 1 - (k eq presets - 1)
  let i_low = k
  let i_mid = presets + k
  let i_high = 2 * presets + k
  let i_below = presets + below
  let i_above = presets + above
  let slope = (ghz[$&i_above] - ghz[$&i_below]) / (0.1 * (above - below))
  let low = abs(ghz[$&i_low] - ghz[$&i_mid]) / slope * 1000
  let high = abs(ghz[$&i_high] - ghz[$&i_mid]) / slope * 1000
  let shift = (low + high + abs(low - high)) / 2
  let slope_mhz = slope * 1000
  echo preset{$&k}_slope_mhz_per_v = $&slope_mhz
  echo preset{$&k}_shift_mv = $&shift
  let shift_max = (shift_max + shift + abs(shift_max - shift)) / 2
  let k = k + 1
end
echo preset_shift_max_mv = $&shift_max
echo oscillation_failures = $&failures
shell tclsh $ROOT/scripts/cpu_minutes.tcl
.endc

.end
