* clkdiv4.sp           divide-by-4 logic clock from a 250 MHz input
* ------------------------------------------------------------------------------
.options method=trap

* ---- supplies -------------------------------------------------------------------
vdiv  vdd_div 0 {vdd}
vsrc  vdd_src 0 {vdd}

* ---- 250 MHz clock through a small driver ---------------------------------------
vclk  clk_src 0 pulse(0 {vdd} 1n 80p 80p 1.92n 4n)
rclk  clk_src clk_drv 100
xdrvn in clk_drv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdrvp in clk_drv vdd_src vdd_src sky130_fd_pr__pfet_01v8 w=2 l=0.15

* ---- divider and its loads ------------------------------------------------------
xdiv in out phase vdd_div 0 clkdiv4
* logic clock input and retime phase input, estimates
cout   out   0 5f
cphase phase 0 5f

.control
set num_threads=1
tran 2p 120n 0 5p

let vmid = 0.5 * v(vdd_div)[0]

* ---- out period and duty --------------------------------------------------------
meas tran out_rise1 when v(out)=$&vmid rise=3
meas tran out_rise2 when v(out)=$&vmid rise=5
meas tran out_fall  when v(out)=$&vmid fall=1 td=$&out_rise1
let out_period_ns = 1e9 * (out_rise2 - out_rise1) / 2
let out_duty_pct = 100 * (out_fall - out_rise1) / (out_rise2 - out_rise1) * 2
echo "out_period_ns = $&out_period_ns"
echo "out_duty_pct = $&out_duty_pct"

* ---- phase against the input edges of one out cycle -----------------------------
* The first input edge of the cycle is the one that raised out.
let start = out_rise1 - 4n
meas tran in_edge1 when v(in)=$&vmid rise=1 td=$&start
meas tran phase_rise when v(phase)=$&vmid rise=1 td=$&out_rise1
meas tran phase_fall when v(phase)=$&vmid fall=1 td=$&phase_rise
let out_delay_ps = 1e12 * (out_rise1 - in_edge1)
let phase_rise_ns = 1e9 * (phase_rise - in_edge1)
let phase_fall_ns = 1e9 * (phase_fall - in_edge1)
let phase_rise_edge = 1 + floor((phase_rise - in_edge1) / 4n)
let phase_fall_edge = 1 + floor((phase_fall - in_edge1) / 4n)
echo "out_delay_ps = $&out_delay_ps"
echo "phase_rise_ns = $&phase_rise_ns"
echo "phase_fall_ns = $&phase_fall_ns"
echo "phase_rise_edge = $&phase_rise_edge"
echo "phase_fall_edge = $&phase_fall_edge"

* ---- power ----------------------------------------------------------------------
let pw = -i(vdiv) * v(vdd_div)
let t_end = out_rise1 + 32n
meas tran p_avg avg pw from=$&out_rise1 to=$&t_end
let power_uw = 1e6 * p_avg
echo "power_uw = $&power_uw"
.endc
.end
