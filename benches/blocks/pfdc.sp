pfdc bench: arming, strobe and pairing monitor with two detectors
* ------------------------------------------------------------------------------
* pfdc.sp                PFD controller timing and pairing monitor
* ------------------------------------------------------------------------------

.options method=trap
.param tedge = 60p
.param lsb   = 125p

* ---- divider clocks -------------------------------------------------------------
* div2 rises every 1 ns from 1 ns. Phi0 and Phi180 follow the div2 edges by
* phase_lag, a div4 flop's clock-to-output (100 ps) and its phase buffer (50
* ps) at tt, which the PFDC's own div2 buffer is matched to.
.param phase_lag = 150p
vdd      vdd      0   {vdd}
vdiv2    div2_src 0   pulse(0 {vdd} 1n {tedge} {tedge} 0.44n 1n)
vphi0    phi0_src 0   pulse(0 {vdd} {1n+phase_lag} {tedge} {tedge} {2n-tedge} 4n)
vphi180  phi180_src 0 pulse({vdd} 0 {1n+phase_lag} {tedge} {tedge} {2n-tedge} 4n)

* ---- one controller with its own reference and two detectors ----------------------
.subckt scenario arm pair_error strobe vdd div2_src phi0_src phi180_src
+ params: code=0 enable_rise=1 enable_fall=1 coarse_step=1 missing=1 watching=1
* the gate drops to zero while the reference is low, to remove one pulse
vref     ref_pulse 0       pulse(0 {vdd} {1n+phase_lag+code*lsb} {tedge} {tedge} 1.9n 4n)
vgate    ref_gate  0       pulse(1 0 {missing-1n} 100p 100p 3.3n 1)
bref     ref_src   0       v = v(ref_pulse)*v(ref_gate)
venable  en_src   0        pulse(0 {vdd} {enable_rise} {tedge} {tedge} {enable_fall-enable_rise} 1)
vcoarse  co_src   0        pulse(0 {vdd} {coarse_step} {tedge} {tedge} 1 2)
vwatch   wa_src   0        {watching*vdd}
rref     ref_src  ref      100
renable  en_src   enable   100
rcoarse  co_src   coarse   100
rwatch   wa_src   watch    100
rdiv2    div2_src div2     100
rphi0    phi0_src phi0     100
rphi180  phi180_src phi180 100
xpfdp    ref phi0   arm upp upbp dnp dnbp vdd 0   pfd
xpfdq    ref phi180 arm upq upbq dnq dnbq vdd 0   pfd
xdut     phi0 phi180 div2 coarse enable watch upp dnp upq dnq arm strobe pair_error vdd 0   pfdc
* one pump switch on each detector output (20 fF), estimated
cupp     upp      0   20f
cupbp    upbp     0   20f
cdnp     dnp      0   20f
cdnbp    dnbp     0   20f
cupq     upq      0   20f
cupbq    upbq     0   20f
cdnq     dnq      0   20f
cdnbq    dnbq     0   20f
* retime's strobe inputs (20 fF) and decode's strobe inverter with its wire (7 fF), estimated
cstrobe  strobe   0   27f
cerror   pair_error 0 5f
.ends scenario

* ---- scenarios ----------------------------------------------------------------------
* code 5, enable rises in the pumps' half cycle
xcode5   arm5 error5 strobe5 vdd div2_src phi0_src phi180_src  scenario
+ code=5 enable_rise=10.27n
* code 16, coarse rises in the quiet half after the strobe, as at a step from 15
xcode16  arm16 error16 strobe16 vdd div2_src phi0_src phi180_src  scenario
+ code=16 enable_rise=2.27n coarse_step=16.5n
* code 21, one reference pulse missing at 19.7 ns, then enable low at 44 ns
xcode21  arm21 error21 strobe21 vdd div2_src phi0_src phi180_src  scenario
+ code=21 enable_rise=2.27n enable_fall=44.27n coarse_step=0.5n missing=19.725n
* the same with watch low, so the monitor must stay silent
xwatch   armw errorw strobew vdd div2_src phi0_src phi180_src  scenario
+ code=21 enable_rise=2.27n enable_fall=44.27n coarse_step=0.5n missing=19.725n watching=0

.tran 10p 48n

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1n
let half = supply/2

* ---- strobe against Phi0 ---------------------------------------------------------
meas tran strobe_at when v(strobe5)=$&half rise=3
let window = strobe_at - 4e-9
meas tran phi0_at when v(xcode5.phi0)=$&half rise=1 td=$&window
meas tran width_end when v(strobe5)=$&half fall=3
let strobe_ns = (strobe_at - phi0_at)*1e9
let width_ps = (width_end - strobe_at)*1e12
echo "strobe_after_phi0_ns = $&strobe_ns"
echo "strobe_width_ps = $&width_ps"

* ---- release after enable, code 5 (arming edge Phi180) --------------------------
meas tran release when v(arm5)=$&half rise=1
let window = release - 1.5e-9
meas tran arming when v(xcode5.phi180)=$&half rise=1 td=$&window
meas tran enabled when v(xcode5.enable)=$&half rise=1
let release_ns = (release - arming)*1e9
let since_ns = (release - enabled)*1e9
echo "release_code5_ns = $&release_ns"
echo "enable_to_release_code5_ns = $&since_ns"

* ---- release after the coarse change, code 16 (arming edge Phi0) -----------------
meas tran stepped when v(xcode16.coarse)=$&half rise=1
meas tran drop when v(arm16)=$&half fall=1 td=$&stepped
meas tran release when v(arm16)=$&half rise=1 td=$&drop
let window = release - 1.5e-9
meas tran arming when v(xcode16.phi0)=$&half rise=1 td=$&window
let release_ns = (release - arming)*1e9
let drop_ns = (drop - stepped)*1e9
echo "release_coarse_ns = $&release_ns"
echo "coarse_to_drop_ns = $&drop_ns"
meas tran first_strobe when v(strobe16)=$&half rise=1 td=$&stepped
let window = first_strobe - 4e-9
meas tran first_phi0 when v(xcode16.phi0)=$&half rise=1 td=$&window
let first_ns = (first_strobe - first_phi0)*1e9
echo "first_strobe_after_phi0_coarse1_ns = $&first_ns"

* ---- pair_error stays low in normal operation -------------------------------------
meas tran error5_peak max v(error5) from=2n to=48n
meas tran error16_peak max v(error16) from=2n to=48n
meas tran error21_peak max v(error21) from=2n to=19.7n
* the figures are named apart from the nodes, because a vector named error21 hides v(error21)
let code5_flag = error5_peak/supply
let code16_flag = error16_peak/supply
let code21_flag = error21_peak/supply
echo "pair_error_code5 = $&code5_flag"
echo "pair_error_code16 = $&code16_flag"
echo "pair_error_code21 = $&code21_flag"

* ---- code 21: release after enable (arming edge Phi0) -------------------------------
meas tran release when v(arm21)=$&half rise=1
let window = release - 1.5e-9
meas tran arming when v(xcode21.phi0)=$&half rise=1 td=$&window
let release_ns = (release - arming)*1e9
echo "release_code21_ns = $&release_ns"

* ---- missing reference pulse: error set, latched, re-armed, cleared -----------------
meas tran set_at when v(error21)=$&half rise=1
let window = set_at + 0.5e-9
meas tran error_held min v(error21) from=$&window to=44n
meas tran rearm_drop when v(arm21)=$&half fall=1 td=10n
meas tran rearm_rise when v(arm21)=$&half rise=1 td=$&rearm_drop
let window = rearm_rise - 1.5e-9
meas tran rearm_arming when v(xcode21.phi0)=$&half rise=1 td=$&window
meas tran error_cleared find v(error21) at=47n
meas tran arm_cleared find v(arm21) at=47n
let error_missing = error_held/supply
let set_ns = set_at*1e9
let drop_ns = rearm_drop*1e9
let rearm_ns = (rearm_rise - rearm_arming)*1e9
let cleared = error_cleared/supply
let disarmed = arm_cleared/supply
echo "pair_error_missing = $&error_missing"
echo "pair_error_set_ns = $&set_ns"
echo "rearm_drop_ns = $&drop_ns"
echo "release_rearm_ns = $&rearm_ns"
echo "pair_error_after_disable = $&cleared"
echo "arm_after_disable = $&disarmed"

* ---- watch low: the missing pulse neither sets pair_error nor re-arms --------
meas tran watch_error max v(errorw) from=2n to=44n
meas tran watch_arm min v(armw) from=12n to=44n
let watch_flag = watch_error/supply
let watch_armed = watch_arm/supply
echo "pair_error_watch_low = $&watch_flag"
echo "arm_min_watch_low = $&watch_armed"
quit
.endc

.end
