vco start-up and swing at the band extremes over supply and temperature
* ------------------------------------------------------------------------------
* vco_startup.sp         start-up at the band extremes, all crossings
* ------------------------------------------------------------------------------
.include $ROOT/spice/coil.spice
.options method=trap
.param supply_run = {vdd}
.param tune = 0.45
.param high_band = 0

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

* ---- bias cell with the pump as its load, icp_scale 3, preset 3, cp held -----
vk0     icp_scale0 0      {supply_run}
vk1     icp_scale1 0      {supply_run}
vk2     icp_scale2 0      0
vcp     cp       0        0.85
xb      icp_scale0 icp_scale1 icp_scale2 ibiasb ibp ibn vrep cp vmid icp_scale0 icp_scale1
+ icp_scale2 repmid vcasp vcasn vdd 0 bias
xp      vdd 0 0 vdd 0 vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cp vrep ibp ibn vcasp vcasn repmid vdd 0 pump
vibias  ibiasb   ibias    0

* ---- band bits and vctrl through source resistors ----------------------------
vband0  bsrc0    0        {high_band*supply_run}
vband1  bsrc1    0        {high_band*supply_run}
vband2  bsrc2    0        {high_band*supply_run}
rband0  bsrc0    band0    1k
rband1  bsrc1    band1    1k
rband2  bsrc2    band2    1k
vtune   csrc     0        {tune}
rctrl   csrc     vctrl    1k

* A small offset on the tank starts the oscillation at once, written from the
* run's own supply so that the tank starts on its common mode (benches/vco.sp).
.ic v(tankp)={supply_run+0.02} v(tankn)={supply_run-0.02}

.control
set num_threads=1

* ---- cases -------------------------------------------------------------------
* Band 0 at vctrl 0.45 V has the most capacitance and the lowest tank Q, band 7
* at 1.25 V the least. Each runs at both supply limits and both temperature
* limits, on the process corner of the header. A case passes when the tank is
* still swinging at 30 ns and clk reaches both rails.
let supplies = vector(2)
let supplies[0] = 1.71
let supplies[1] = 1.89
let temperatures = vector(2)
let temperatures[0] = -40
let temperatures[1] = 125
let failures = 0
let case = 0

* Supply, band and vctrl are the deck's parameters, set before a reset of the
* deck, so the tank's start follows the supply; the temperature is set after
* the reset.
let band_case = 0
while band_case < 2
  let tune = 0.45 + 0.8 * band_case
  let s = 0
  while s < 2
    let supply = supplies[$&s]
    let t = 0
    while t < 2
      let temperature = temperatures[$&t]
      alterparam supply_run = $&supply
      alterparam high_band = $&band_case
      alterparam tune = $&tune
      reset
      option temp = $&temperature

* ---- one case ----------------------------------------------------------------
      tran 5p 30n 0 5p
      let vd = v(tankp) - v(tankn)
      meas tran vd_max max vd from=26n to=30n > /dev/null
      meas tran vd_min min vd from=26n to=30n > /dev/null
      meas tran clk_max max v(clk) from=26n to=30n > /dev/null
      meas tran clk_min min v(clk) from=26n to=30n > /dev/null
      meas tran tail_in avg i(vibias) from=26n to=30n > /dev/null
      meas tran edge_first when vd=0 rise=1 td=22n > /dev/null
      meas tran edge_last when vd=0 rise=9 td=22n > /dev/null
      let amplitude = (vd_max - vd_min) / 2
      let frequency = 8 / (edge_last - edge_first) / 1e9
      let rails = (clk_max gt 0.9 * supply) * (clk_min lt 0.1 * supply)
      let pass = (amplitude gt 0.1) * rails
      let band_number = 7 * band_case
      echo case{$&case}_band = $&band_number
      echo case{$&case}_vdd_v = $&supply
      echo case{$&case}_temp_c = $&temperature
      echo case{$&case}_freq_ghz = $&frequency
      echo case{$&case}_amplitude_v = $&amplitude
      let tail_ua = tail_in * 1e6
      echo case{$&case}_ibias_ua = $&tail_ua
      echo case{$&case}_pass = $&pass
      set passed = "$&pass"
      setplot const
      destroy all
      let failures = failures + 1 - $passed
      let case = case + 1
      let t = t + 1
    end
    let s = s + 1
  end
  let band_case = band_case + 1
end
echo startup_failures = $&failures
.endc

.end
