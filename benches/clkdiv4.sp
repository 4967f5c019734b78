clkdiv4 bench: division by four and the phase output

* ------------------------------------------------------------------------------
* clkdiv4.sp             division and phase output of the logic clock divider
* ------------------------------------------------------------------------------

.options method=trap

* ---- supplies -------------------------------------------------------------------
vdiv  vdd_div 0 {vdd}
vsrc  vdd_src 0 {vdd}

* ---- 250 MHz clock through a small driver ---------------------------------------
* in rises at 3.04 ns and every 4 ns after, since the driver inverts clk_src.
vclk  clk_src 0 pulse(0 {vdd} 1n 80p 80p 1.92n 4n)
rclk  clk_src clk_drv 100
xdrvn in clk_drv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdrvp in clk_drv vdd_src vdd_src sky130_fd_pr__pfet_01v8 w=2 l=0.15

* ---- divider and its loads ------------------------------------------------------
xdiv  in out phase vdd_div 0 clkdiv4
* logic clock input and retime phase input, estimates
cout   out   0 5f
cphase phase 0 5f

.control
set num_threads=1
tran 5p 140n 0 10p

let vmid = 0.5 * v(vdd_div)[0]

* ---- levels in the middle of each input cycle -----------------------------------
* From 25 ns on, after the divider's start-up, out must repeat every four input
* cycles and invert every two, and phase must be out one input cycle later.
* A wrong division breaks the first two, a missing or misplaced phase output
* the third. Sampling 2 ns after each input edge keeps clear of the edges.
let samples = 20
let division_errors = 0
let phase_errors = 0
let k = 0
while k < samples
  let t0 = 25.04n + 4n * k
  let t1 = t0 - 4n
  let t2 = t0 + 8n
  let t4 = t0 + 16n
  meas tran out0 find v(out) at=$&t0
  meas tran out1 find v(out) at=$&t1
  meas tran out2 find v(out) at=$&t2
  meas tran out4 find v(out) at=$&t4
  meas tran phase0 find v(phase) at=$&t0
  let high0 = out0 gt vmid
  let high1 = out1 gt vmid
  let high2 = out2 gt vmid
  let high4 = out4 gt vmid
  let phase_high = phase0 gt vmid
  if high0 ne high4
    let division_errors = division_errors + 1
  end
  if high0 eq high2
    let division_errors = division_errors + 1
  end
  if phase_high ne high1
    let phase_errors = phase_errors + 1
  end
  let k = k + 1
end
echo "division_errors = $&division_errors"
echo "phase_errors = $&phase_errors"

* ---- out period and duty, for the datasheet ------------------------------------
meas tran out_rise1 when v(out)=$&vmid rise=3
meas tran out_rise2 when v(out)=$&vmid rise=5
meas tran out_fall  when v(out)=$&vmid fall=1 td=$&out_rise1
let out_period_ns = 1e9 * (out_rise2 - out_rise1) / 2
let out_duty_pct = 100 * (out_fall - out_rise1) / (out_rise2 - out_rise1) * 2
echo "out_period_ns = $&out_period_ns"
echo "out_duty_pct = $&out_duty_pct"

shell tclsh $ROOT/scripts/cpu_minutes.tcl
.endc
.end
