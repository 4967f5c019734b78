* clockpath.sp         tank to Phi0 and Phi180 through the clock path
* ------------------------------------------------------------------------------
.options method=trap

* ---- supplies, one a block ----------------------------------------------------
vc2c  vdd_c2c  0 {vdd}
vbuf  vdd_buf  0 {vdd}
vdiv2 vdd_div2 0 {vdd}
vdiv4 vdd_div4 0 {vdd}
vload vdd_load 0 {vdd}

* ---- tank-like source, 0.35 V a side around vdd ---------------------------------
vtankp tankp 0 sin({vdd} 0.35 2e9 0 0 0) ac 1
vtankn tankn 0 sin({vdd} 0.35 2e9 0 0 180)
rtankp tankp inp 20
rtankn tankn inn 20

* ---- clock path -----------------------------------------------------------------
xc2c  inp inn c2c_out vdd_c2c 0 cml2cmos
xbuf  c2c_out clk_out div vdd_buf 0 clkbuf
xdiv2 div q qb vdd_div2 0 div2
xdiv4 q phi0 phi180 vdd_div4 0 div4

* ---- loads ----------------------------------------------------------------------
cfabric clk_out 0 200f
* pfdc input on q, estimate
cq_pfdc    q      0 5f
* dummy on qb equal to div4 clk and pfdc, estimate
cqb_div4   qb     0 15f
cqb_pfdc   qb     0 5f
* pfd fb and pfdc inputs, estimates
cp0_pfd    phi0   0 5f
cp0_pfdc   phi0   0 5f
cp180_pfd  phi180 0 5f
cp180_pfdc phi180 0 5f
* 80 um of met2 from div4 to both PFDs and the PFDC, as in the analog core
cw_phi0    phi0   0 12f
cw_phi180  phi180 0 12f
xref4 phi0   clk_fb4 phase0   vdd_load 0 clkdiv4
xdum4 phi180 clk_dum phase180 vdd_load 0 clkdiv4

.control
set num_threads=1
tran 1p 44n 0 2p

let vmid = 0.5 * v(vdd_c2c)[0]
let vd = v(tankp) - v(tankn)

* ---- clk_out duty ---------------------------------------------------------------
meas tran out_rise1 when v(clk_out)=$&vmid rise=50
meas tran out_rise2 when v(clk_out)=$&vmid rise=58
meas tran out_fall  when v(clk_out)=$&vmid fall=1 td=$&out_rise1
let period = (out_rise2 - out_rise1) / 8
let clk_out_duty_pct = 100 * (out_fall - out_rise1) / period
echo "clk_out_duty_pct = $&clk_out_duty_pct"
let clk_out_period_ps = 1e12 * period
echo "clk_out_period_ps = $&clk_out_period_ps"

* ---- Phi0 and Phi180 ------------------------------------------------------------
meas tran p0_rise1   when v(phi0)=$&vmid rise=5
meas tran p0_rise2   when v(phi0)=$&vmid rise=7
meas tran p180_rise1 when v(phi180)=$&vmid rise=1 td=$&p0_rise1
meas tran p180_rise2 when v(phi180)=$&vmid rise=3 td=$&p0_rise1
let phi0_period_ps = 1e12 * (p0_rise2 - p0_rise1) / 2
let phi180_period_ps = 1e12 * (p180_rise2 - p180_rise1) / 2
let phi0_to_phi180_ps = 1e12 * (p180_rise1 - p0_rise1)
meas tran p0_rise_next when v(phi0)=$&vmid rise=1 td=$&p180_rise1
let phi180_to_phi0_ps = 1e12 * (p0_rise_next - p180_rise1)
echo "phi0_period_ps = $&phi0_period_ps"
echo "phi180_period_ps = $&phi180_period_ps"
echo "phi0_to_phi180_ps = $&phi0_to_phi180_ps"
echo "phi180_to_phi0_ps = $&phi180_to_phi0_ps"
meas tran p0_fall when v(phi0)=$&vmid fall=1 td=$&p0_rise1
let phi0_duty_pct = 100 * (p0_fall - p0_rise1) / (p0_rise_next - p0_rise1)
echo "phi0_duty_pct = $&phi0_duty_pct"

* ---- Phi0 and Phi180 edge rates, 20 to 80 percent ------------------------------
let v20 = 0.2 * v(vdd_c2c)[0]
let v80 = 0.8 * v(vdd_c2c)[0]
foreach phase phi0 phi180
  meas tran t20 when v({$phase})=$&v20 rise=1 td=$&p0_rise1
  meas tran t80 when v({$phase})=$&v80 rise=1 td=$&t20
  let rise_ps = 1e12 * (t80 - t20)
  echo "{$phase}_rise_ps = $&rise_ps"
  meas tran t80 when v({$phase})=$&v80 fall=1 td=$&p0_rise1
  meas tran t20 when v({$phase})=$&v20 fall=1 td=$&t80
  let fall_ps = 1e12 * (t20 - t80)
  echo "{$phase}_fall_ps = $&fall_ps"
end

* ---- delays, traced back from each phase edge ----------------------------------
* Every stage is shorter than the period of its input, so the edge that caused
* each output edge is the first one inside that window.
* if compares vectors, and phi0 is a node, so the pass is counted instead
let pass = 0
foreach phase phi0 phi180
  if pass = 0
    let t_phase = p0_rise1
  else
    let t_phase = p180_rise1
  end
  let start = t_phase - 1n
  meas tran t_q when v(q)=$&vmid rise=1 td=$&start
  let start = t_q - 0.5n
  meas tran t_div when v(div)=$&vmid rise=1 td=$&start
  let start = t_div - 0.5n
  meas tran t_c2c when v(c2c_out)=$&vmid rise=1 td=$&start
  let start = t_c2c - 0.5n
  meas tran t_tank when vd=0 fall=1 td=$&start
  let delay_ps = 1e12 * (t_phase - t_tank)
  echo "tank_to_{$phase}_ps = $&delay_ps"
  if pass = 0
    let cml2cmos_ps = 1e12 * (t_c2c - t_tank)
    let clkbuf_ps = 1e12 * (t_div - t_c2c)
    let div2_ps = 1e12 * (t_q - t_div)
    let div4_ps = 1e12 * (t_phase - t_q)
    echo "cml2cmos_delay_ps = $&cml2cmos_ps"
    echo "clkbuf_delay_ps = $&clkbuf_ps"
    echo "div2_delay_ps = $&div2_ps"
    echo "div4_delay_ps = $&div4_ps"
  end
  let pass = pass + 1
end

* ---- power over whole Phi0 cycles -----------------------------------------------
let t_end = p0_rise1 + 16n
foreach block c2c buf div2 div4
  let pw = -i(v{$block}) * v(vdd_{$block})
  meas tran p_avg avg pw from=$&p0_rise1 to=$&t_end
  let p_mw = 1000 * p_avg
  echo "{$block}_power_mw = $&p_mw"
end

* ---- tank load of cml2cmos, small signal at 2 GHz -------------------------------
ac lin 1 2e9 2e9
let y_in = -i(vtankp) / v(inp)
let cml2cmos_cin_ff = 1e15 * imag(y_in) / (2 * pi * 2e9)
echo "cml2cmos_cin_ff = $&cml2cmos_cin_ff"
.endc
.end
