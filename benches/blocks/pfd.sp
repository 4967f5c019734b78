pfd bench: pulse widths, edge delays and hold in reset
* ------------------------------------------------------------------------------
* pfd.sp                 phase detector pulse widths and delays
* ------------------------------------------------------------------------------

.options method=trap
.param tedge = 60p

* ---- one detector with its own sources and loads ------------------------------
* fb_edge moves fb's edge about its mid-supply crossing, which stays at 1 ns
.subckt detector ref fb arm up upb dn dnb vdd params: ref_delay=0 fb_edge=60p
vref    ref_src 0        pulse(0 {vdd} {ref_delay} {tedge} {tedge} 1.9n 4n)
vfb     fb_src  0        pulse(0 {vdd} {1n + (tedge - fb_edge)/2} {fb_edge} {fb_edge} 1.9n 4n)
rref    ref_src ref      100
rfb     fb_src  fb       100
xdut    ref fb arm up upb dn dnb vdd 0   pfd
* one pumpdrv input (about 20 fF) and one pfdc input (2 fF), estimated
cup     up      0        22f
cupb    upb     0        20f
cdn     dn      0        22f
cdnb    dnb     0        20f
.ends detector

* ---- supply and arm ------------------------------------------------------------
* arm crosses mid-supply at 11 ns, at least 1 ns from the edges of every case
vdd     vdd     0        {vdd}
varm    arm_src 0        pulse(0 {vdd} 10.97n {tedge} {tedge} 1 2)
rarm    arm_src arm      100

* ---- offsets of fb against ref: -1 ns, -125 ps, 0, +125 ps, +1 ns --------------
xm1000  r_m1000 f_m1000  arm up_m1000 upb_m1000 dn_m1000 dnb_m1000 vdd  detector ref_delay=2n
xm125   r_m125  f_m125   arm up_m125  upb_m125  dn_m125  dnb_m125  vdd  detector ref_delay=1.125n
xz0     r_z0    f_z0     arm up_z0    upb_z0    dn_z0    dnb_z0    vdd  detector ref_delay=1n
xp125   r_p125  f_p125   arm up_p125  upb_p125  dn_p125  dnb_p125  vdd  detector ref_delay=0.875n
xp1000  r_p1000 f_p1000  arm up_p1000 upb_p1000 dn_p1000 dnb_p1000 vdd  detector ref_delay=0

* ---- fb at zero offset with the unbuffered Phi0 edge of the lock run (145 ps 20-80)
xslow   r_slow  f_slow   arm up_slow  upb_slow  dn_slow  dnb_slow  vdd  detector ref_delay=1n fb_edge=240p

* ---- fb at zero offset with the buffered Phi0 edge (33 ps 20-80 at tt) ----------
xbuf    r_buf   f_buf    arm up_buf   upb_buf   dn_buf   dnb_buf   vdd  detector ref_delay=1n fb_edge=56p

* a 2 ps step stopped with a too-small time step at 16 ns, 1 ps runs clean
.tran 1p 30n

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1n
let half = supply/2

* ---- pulse widths in the third cycle after arm rises ----------------------------
let min_width = 1
foreach name m1000 m125 z0 p125 p1000
  meas tran up_rise when v(up_$name)=$&half rise=1 td=20n
  meas tran up_fall when v(up_$name)=$&half fall=1 td=$&up_rise
  meas tran dn_rise when v(dn_$name)=$&half rise=1 td=20n
  meas tran dn_fall when v(dn_$name)=$&half fall=1 td=$&dn_rise
  let up_width = (up_fall - up_rise)*1e12
  let dn_width = (dn_fall - dn_rise)*1e12
  echo "up_width_ps_$name = $&up_width"
  echo "dn_width_ps_$name = $&dn_width"
  if up_width < min_width*1e12
    let min_width = up_width*1e-12
  end
  if dn_width < min_width*1e12
    let min_width = dn_width*1e-12
  end
end
let min_width = min_width*1e12
echo "min_pulse_ps = $&min_width"

* ---- edge delays: ref to up with ref 1 ns ahead, fb to dn with fb 1 ns ahead ----
meas tran ref_up trig v(r_p1000) val=$&half rise=1 td=20n targ v(up_p1000) val=$&half rise=1 td=20n
meas tran fb_dn trig v(f_m1000) val=$&half rise=1 td=20n targ v(dn_m1000) val=$&half rise=1 td=20n
let ref_up_ps = ref_up*1e12
let fb_dn_ps = fb_dn*1e12
let skew_ps = ref_up_ps - fb_dn_ps
echo "ref_to_up_ps = $&ref_up_ps"
echo "fb_to_dn_ps = $&fb_dn_ps"
echo "delay_mismatch_ps = $&skew_ps"

* ---- slow fb edge: how much later DN rises than UP at zero offset ------------------
meas tran slow_up when v(up_slow)=$&half rise=1 td=20n
meas tran slow_dn when v(dn_slow)=$&half rise=1 td=20n
meas tran fast_up when v(up_z0)=$&half rise=1 td=20n
meas tran fast_dn when v(dn_z0)=$&half rise=1 td=20n
meas tran buf_up when v(up_buf)=$&half rise=1 td=20n
meas tran buf_dn when v(dn_buf)=$&half rise=1 td=20n
let slow_skew = (slow_dn - slow_up)*1e12
let fast_skew = (fast_dn - fast_up)*1e12
let buf_skew = (buf_dn - buf_up)*1e12
echo "fb_lag_ps_equal_edges = $&fast_skew"
echo "fb_lag_ps_slow_fb_edge = $&slow_skew"
echo "fb_lag_ps_buffered_fb_edge = $&buf_skew"

* ---- complement crossing against true output, at the 1 ns offsets ----------------
meas tran up_mid when v(up_p1000)=$&half rise=1 td=20n
meas tran upb_mid when v(upb_p1000)=$&half fall=1 td=20n
meas tran dn_mid when v(dn_m1000)=$&half rise=1 td=20n
meas tran dnb_mid when v(dnb_m1000)=$&half fall=1 td=20n
let up_skew = (upb_mid - up_mid)*1e12
let dn_skew = (dnb_mid - dn_mid)*1e12
echo "upb_skew_ps = $&up_skew"
echo "dnb_skew_ps = $&dn_skew"

* ---- arm low holds both outputs low --------------------------------------------
let held = 0
foreach name m1000 m125 z0 p125 p1000
  meas tran up_peak max v(up_$name) from=0.5n to=10.9n
  meas tran dn_peak max v(dn_$name) from=0.5n to=10.9n
  if up_peak > held
    let held = up_peak
  end
  if dn_peak > held
    let held = dn_peak
  end
end
let held_mv = held*1e3
echo "held_peak_mv = $&held_mv"
quit
.endc

.end
