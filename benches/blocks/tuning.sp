tuning bench: oscillator frequency against vctrl in every band
* ------------------------------------------------------------------------------
* tuning.sp              oscillator tuning curves of all bands
* ------------------------------------------------------------------------------
.include $ROOT/spice/coil.spice
.options method=trap

* ---- supply, coil and centre-tap ammeter -------------------------------------
vsup    vdd      0        {vdd}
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
rctrl   csrc     vctrl    1k

* A small offset on the tank starts the oscillation at once.
.ic v(tankp)={vdd+0.02} v(tankn)={vdd-0.02}

.control
set num_threads=1

* ---- sweep settings ----------------------------------------------------------
* Nine points from 0.45 to 1.25 V in every band. Each point is measured as in
* benches/vco.sp: 22 ns at 5 ps steps, frequency from 15 periods after 12 ns,
* and a point fails unless the swing at its end is above 50 mV and has not
* decayed.
setplot const
let vctrl_first = 0.45
let vctrl_step = 0.1
let points = 9
let failures = 0

op
let measured = v(vdd)
set supply = "$&measured"
setplot const
destroy all
let vsupply = $supply

let k = 0
while k < points
  let vpoint = vctrl_first + vctrl_step * k
  echo point{$&k}_vctrl_v = $&vpoint
  let k = k + 1
end

* ---- bands -------------------------------------------------------------------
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

  let k = 0
  while k < points
    let vpoint = vctrl_first + vctrl_step * k
    alter vtune dc = $&vpoint
    tran 5p 22n 0 5p
    let vd = v(tankp) - v(tankn)
    meas tran edge_first when vd=0 rise=1 td=12n > /dev/null
    meas tran edge_last when vd=0 rise=16 td=12n > /dev/null
    meas tran swing_early max vd from=12n to=14n > /dev/null
    meas tran swing_late max vd from=20n to=22n > /dev/null
    let measured = 15 / (edge_last - edge_first) / 1e9
    let alive = (swing_late gt 0.05) * (swing_late gt 0.9 * swing_early)
    set frequency = "$&measured"
    set running = "$&alive"
    setplot const
    destroy all
    let failures = failures + 1 - $running
    echo band{$&band}_point{$&k}_ghz = $frequency
    let k = k + 1
  end
  let band = band + 1
end

* ---- run summary -------------------------------------------------------------
echo oscillation_failures = $&failures
shell tclsh $ROOT/scripts/cpu_minutes.tcl
.endc

.end
