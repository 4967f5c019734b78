refbuf bench: branch delays and the out_p to out_q skew

* ------------------------------------------------------------------------------
* refbuf.sp              reference buffer delays and skew
* ------------------------------------------------------------------------------

.options method=trap
.param per=4n duty=0.5 tedge=100p

* ---- supply and reference -----------------------------------------------------
vdd    vdd    0    {vdd}
vref   sref   0    pulse(0 {vdd} {1n-tedge/2} {tedge} {tedge} {duty*per-tedge} {per})
rref   sref   ref  50

xdut   ref out_p out_q out_r vdd 0  refbuf

* ---- loads ----------------------------------------------------------------------
* both pfds, held in reset
xpfdp  out_p  0 0  up_p upb_p dn_p dnb_p  vdd 0  pfd
xpfdq  out_q  0 0  up_q upb_q dn_q dnb_q  vdd 0  pfd
* clkdiv4 input (estimate) and the real retime
clr    out_r  0    5f
xload  0 0 0 0 0 out_r vdd 0  q0 q1 q2 q3 q4 vdd 0  retime

.control
set num_threads=1
foreach duty 0.5 0.45 0.55
  alterparam duty = $duty
  reset
  tran 2p 22n 0 10p
  let vh = vecmax(v(vdd)) / 2
  meas tran tp when v(ref)=$&vh rise=5 > /dev/null
  meas tran tn when v(ref)=$&vh fall=5 > /dev/null
  meas tran p_rise when v(out_p)=$&vh rise=5 > /dev/null
  meas tran q_rise when v(out_q)=$&vh rise=5 > /dev/null
  meas tran r_rise when v(out_r)=$&vh rise=5 > /dev/null
  meas tran p_fall when v(out_p)=$&vh fall=5 > /dev/null
  meas tran q_fall when v(out_q)=$&vh fall=5 > /dev/null
  meas tran r_fall when v(out_r)=$&vh fall=5 > /dev/null
  let delay_p_rise = (p_rise - tp) * 1e12
  let delay_q_rise = (q_rise - tp) * 1e12
  let delay_r_rise = (r_rise - tp) * 1e12
  let delay_p_fall = (p_fall - tn) * 1e12
  let delay_q_fall = (q_fall - tn) * 1e12
  let delay_r_fall = (r_fall - tn) * 1e12
  let skew_rise = (p_rise - q_rise) * 1e12
  let skew_fall = (p_fall - q_fall) * 1e12
  let duty_out = (p_fall - p_rise) / 4n * 100
  let pct = $duty * 100
  echo "delay_p_rise_ps_d$&pct = $&delay_p_rise"
  echo "delay_q_rise_ps_d$&pct = $&delay_q_rise"
  echo "delay_r_rise_ps_d$&pct = $&delay_r_rise"
  echo "delay_p_fall_ps_d$&pct = $&delay_p_fall"
  echo "delay_q_fall_ps_d$&pct = $&delay_q_fall"
  echo "delay_r_fall_ps_d$&pct = $&delay_r_fall"
  echo "skew_pq_rise_ps_d$&pct = $&skew_rise"
  echo "skew_pq_fall_ps_d$&pct = $&skew_fall"
  echo "duty_out_pct_d$&pct = $&duty_out"
end
.endc

.end
