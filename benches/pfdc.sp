pfdc bench: release time and PFD pairing across the four coarse transitions

* ------------------------------------------------------------------------------
* pfdc.sp                PFD release and pairing at the coarse transitions
* ------------------------------------------------------------------------------

.options method=trap
.param tedge = 60p
.param lag   = 0
.param old   = 0
.param place = 0
.param shift = -100p
.param keep  = 0

* ---- supply and divide-by-2 output -------------------------------------------
* div2q crosses mid-supply at 0.5 ns and every 1 ns after.
vdd      vdd       0         {vdd}
vdiv2    div2_src  0         pulse(0 {vdd} {0.5n-tedge/2} {tedge} {tedge} {0.5n-tedge} 1n)
rdiv2    div2_src  div2q     100

* ---- reference, enable, coarse and watch -------------------------------------
* The reference edge sits place+shift after the leading phase once lag holds the
* divider delay. enable waits until the synchronisers have seen two div2 edges,
* because their start-up state is arbitrary. coarse steps 0.3 ns after the
* release at the old value, unless keep holds it.
vref     ref_src   0         pulse(0 {vdd} {0.5n+lag+place+shift-tedge/2} {tedge} {tedge} {2n-tedge} 4n)
venable  en_src    0         pwl(0 0 {2.2n-tedge/2} 0 {2.2n+tedge/2} {vdd})
vcoarse  co_src    0         pwl(0 {old*vdd} {7.8n-tedge/2} {old*vdd} {7.8n+tedge/2} {(old+(1-2*old)*(1-keep))*vdd})
vwatch   watch_src 0         {vdd}
rrefp    ref_src   ref_p     100
rrefq    ref_src   ref_q     100
renable  en_src    enable    1k
rcoarse  co_src    coarse    1k
rwatch   watch_src watch     1k

* ---- divider, detectors and controller ---------------------------------------
xdiv4    div2q phi0 phi180 vdd 0                                          div4
xpfdp    ref_p phi0   arm upp upbp dnp dnbp vdd 0                         pfd
xpfdq    ref_q phi180 arm upq upbq dnq dnbq vdd 0                         pfd
xdut     phi0 phi180 div2q coarse enable watch upp dnp upq dnq arm strobe pair_error
+        vdd 0                                                            pfdc

* ---- loads -------------------------------------------------------------------
* wire loads as in the core, estimated
cwdiv2q  div2q     0         8f
cwphi0   phi0      0         12f
cwphi180 phi180    0         12f
cwrefp   ref_p     0         9f
cwrefq   ref_q     0         9f
* arm to both detectors and strobe to retime, 60 um of met2 each, estimated
cwarm    arm       0         9f
cwstrobe strobe    0         9f
* retime strobe inverter (1.68/0.84) and one logic input, estimated
cstrobe  strobe    0         4f
* decode strobe inverter (1.68/0.84) and 20 um of met2 on to it, estimated
cdecode  strobe    0         7f
cerror   pair_error 0        5f
* pump driver input (10 fF) and 40 um of met2 (6 fF) on each detector output, estimated
cupp     upp       0         16f
cupbp    upbp      0         16f
cdnp     dnp       0         16f
cdnbp    dnbp      0         16f
cupq     upq       0         16f
cupbq    upbq      0         16f
cdnq     dnq       0         16f
cdnbq    dnbq      0         16f

* ---- divider state -----------------------------------------------------------
* The new arming phase leads, so both coarse directions share one timeline: old
* release at 7.5 ns, step at 7.8 ns, new release at 17.5 ns.
.ic v(xdiv4.a)={(1-old)*vdd} v(xdiv4.b)={old*vdd} v(xdiv4.an)={old*vdd}
+   v(xdiv4.bn)={(1-old)*vdd} v(phi0)={old*vdd} v(phi180)={(1-old)*vdd}

.control
set num_threads=1

* ---- divider delay -----------------------------------------------------------
* A short first run finds the delay from div2q to the leading phase, and every
* reference edge is then placed from it. Measures go to /dev/null, so only the
* figures below are printed. The 10 ps step caps the solver's step between
* edges. With the buffered 35 ps phase edges a 50 ps step moved the measured
* arming edge by 5 ps from case to case at slow, which voided cases by the
* placement rule below.
tran 10p 1.2n
let half = v(vdd)[0] / 2
let phase_at = -1
let ref_at = -1
meas tran phase_at when v(phi0)=$&half rise=1 > /dev/null
meas tran ref_at when v(ref_p)=$&half rise=1 > /dev/null
let delay = phase_at - ref_at - 100p
let divider_delay_ps = (phase_at - 0.5n) * 1e12
set lag_value = "$&delay"
set divider_value = "$&divider_delay_ps"
setplot const
destroy all
alterparam lag = $lag_value
echo "divider_delay_ps = $divider_value"

* ---- cases -------------------------------------------------------------------
let release_min = 99
let release_max = 0
let gap_min = 99
let placement_max = 0
let wrong = 0
let unmeasured = 0
let k = 0

* The count k gives each name its old coarse value, its reference place (code 0
* or 15, 16 or 31) and its shift.
foreach case step0to31_early step0to31_late step15to16_early step15to16_late step16to15_early step16to15_late step31to0_early step31to0_late
 let old_value = floor(k / 4)
 let place_value = (floor(k / 2) - 2 * floor(k / 4)) * 1.875n
 let shift_value = (2 * (k - 2 * floor(k / 2)) - 1) * 100p
 alterparam old = $&old_value
 alterparam place = $&place_value
 alterparam shift = $&shift_value
 reset
 tran 10p 22.5n
 let half = v(vdd)[0] / 2
 let phase_old = old_value * v(phi0) + (1 - old_value) * v(phi180)
 let phase_new = old_value * v(phi180) + (1 - old_value) * v(phi0)

* Every measure starts from a value that fails, because a failed one keeps it.
 let rise_old = -1
 let edge_old = -1
 let drop = -1
 let rise_new = -1
 let edge_new = -1
 let ref_near = -1
 let ref_after = -1
 let up_p_pulse = -1
 let dn_p_pulse = -1
 let up_q_pulse = -1
 let dn_q_pulse = -1
 let up_p_quiet = 99
 let dn_p_quiet = 99
 let up_q_quiet = 99
 let dn_q_quiet = 99
 let error_peak = 99

* ---- release at the old coarse value and after the step ----------------------
 meas tran rise_old when v(arm)=$&half rise=1 > /dev/null
 let window = rise_old - 1.5n
 meas tran edge_old when phase_old=$&half rise=1 td=$&window > /dev/null
 meas tran drop when v(arm)=$&half fall=1 td=7.8n > /dev/null
 meas tran rise_new when v(arm)=$&half rise=1 td=$&drop > /dev/null
 let window = rise_new - 1.5n
 meas tran edge_new when phase_new=$&half rise=1 td=$&window > /dev/null

* ---- reference placement and its gap to the release --------------------------
 let window = edge_new - 0.5n
 meas tran ref_near when v(ref_p)=$&half rise=1 td=$&window > /dev/null
 let window = edge_new + 0.5n
 meas tran ref_after when v(ref_p)=$&half rise=1 td=$&window > /dev/null
 let late_place = place_value gt 0
 let placed = late_place * (ref_after - edge_new) + (1 - late_place) * (ref_near - edge_new)
 let placement = abs(placed - place_value - shift_value) * 1e12
 let gap = late_place * (ref_after - rise_new) + (1 - late_place) * (rise_new - ref_near)

* ---- pairing: pulses after the release, quiet half one cycle later -----------
* With the intended pairing every output is low from 4.8 to 5.5 ns after the new
* arming edge, around the strobe at 5.0 ns. A reference 100 ps after the phase
* edge leaves its reset pulse falling until about 4.65 ns at slow. The mirror
* pairing holds an output high across that window.
 let from = rise_new
 let to = edge_new + 4.5n
 meas tran up_p_pulse max v(upp) from=$&from to=$&to > /dev/null
 meas tran dn_p_pulse max v(dnp) from=$&from to=$&to > /dev/null
 meas tran up_q_pulse max v(upq) from=$&from to=$&to > /dev/null
 meas tran dn_q_pulse max v(dnq) from=$&from to=$&to > /dev/null
 let from = edge_new + 4.8n
 let to = edge_new + 5.5n
 meas tran up_p_quiet max v(upp) from=$&from to=$&to > /dev/null
 meas tran dn_p_quiet max v(dnp) from=$&from to=$&to > /dev/null
 meas tran up_q_quiet max v(upq) from=$&from to=$&to > /dev/null
 meas tran dn_q_quiet max v(dnq) from=$&from to=$&to > /dev/null
 meas tran error_peak max v(pair_error) from=0.5n to=22.5n > /dev/null

* ---- case verdict ------------------------------------------------------------
* A reference more than 5 ps from its place voids the case.
 let measured = (rise_old gt 0) * (edge_old gt 0) * (drop gt 7.8n) * (rise_new gt drop)
 let measured = measured * (edge_new gt drop) * (ref_near gt 0) * (ref_after gt 0)
 let pulsed = (((up_p_pulse gt half) + (dn_p_pulse gt half)) gt 0) * (((up_q_pulse gt half) + (dn_q_pulse gt half)) gt 0)
 let quiet = (up_p_quiet lt half) * (dn_p_quiet lt half) * (up_q_quiet lt half) * (dn_q_quiet lt half)
 let paired = measured * pulsed * quiet * (error_peak lt half) * (placement lt 5)
 let release_old = (rise_old - edge_old) * 1e9
 let release_new = (rise_new - edge_new) * 1e9
 let gap_ns = gap * 1e9
 set case_measured = "$&measured"
 set case_paired = "$&paired"
 set case_old = "$&release_old"
 set case_new = "$&release_new"
 set case_gap = "$&gap_ns"
 set case_placement = "$&placement"
 setplot const
 destroy all

 let k = k + 1
 let wrong = wrong + 1 - $case_paired
 let unmeasured = unmeasured + 1 - $case_measured
 let release_min = (release_min + ($case_old) - abs(release_min - ($case_old))) / 2
 let release_min = (release_min + ($case_new) - abs(release_min - ($case_new))) / 2
 let release_max = (release_max + ($case_old) + abs(release_max - ($case_old))) / 2
 let release_max = (release_max + ($case_new) + abs(release_max - ($case_new))) / 2
 let gap_min = (gap_min + ($case_gap) - abs(gap_min - ($case_gap))) / 2
 let placement_max = (placement_max + ($case_placement) + abs(placement_max - ($case_placement))) / 2
 echo "release_old_{$case}_ns = $case_old"
 echo "release_new_{$case}_ns = $case_new"
 echo "gap_{$case}_ns = $case_gap"
 echo "paired_{$case} = $case_paired"
end

* ---- late reference at enable ------------------------------------------------
* Code 21 with the reference one LSB late and coarse held at 1, watched for
* seven cycles after the release. With old at 1 Phi180 leads, so place and
* shift put the reference 750 ps after it. The mirror pairing would hold an
* output high in the quiet half, where the strobe samples.
alterparam old = 1
alterparam keep = 1
alterparam place = 0.625n
alterparam shift = 125p
reset
tran 10p 40n
let half = v(vdd)[0] / 2
let rise_first = -1
let edge_first = -1
let ref_first = -1
let up_p_pulse = -1
let dn_q_pulse = -1
let error_peak = 99
meas tran rise_first when v(arm)=$&half rise=1 > /dev/null
let window = rise_first - 1.5n
meas tran edge_first when v(phi0)=$&half rise=1 td=$&window > /dev/null
let window = edge_first - 2n
meas tran ref_first when v(ref_p)=$&half rise=1 td=$&window > /dev/null
let from = rise_first
let to = edge_first + 4.5n
meas tran up_p_pulse max v(upp) from=$&from to=$&to > /dev/null
meas tran dn_q_pulse max v(dnq) from=$&from to=$&to > /dev/null
let outputs = v(upp)
let outputs = (outputs + v(dnp) + abs(outputs - v(dnp))) / 2
let outputs = (outputs + v(upq) + abs(outputs - v(upq))) / 2
let outputs = (outputs + v(dnq) + abs(outputs - v(dnq))) / 2
let quiet_peak = 0
let cycle = 1
while cycle lt 8
 let from = edge_first + cycle * 4n + 0.6n
 let to = from + 0.9n
 let peak = 99
 meas tran peak max outputs from=$&from to=$&to > /dev/null
 let quiet_peak = (quiet_peak + peak + abs(quiet_peak - peak)) / 2
 let cycle = cycle + 1
end
meas tran error_peak max v(pair_error) from=0.5n to=40n > /dev/null
let placed_ps = (edge_first - ref_first) * 1e12
let measured = (rise_first gt 2.2n) * (edge_first gt 0) * (ref_first gt 0)
let paired = measured * (up_p_pulse gt half) * (dn_q_pulse gt half) * (quiet_peak lt half) * (error_peak lt half)
let release_late_ref = (rise_first - edge_first) * 1e9
set case_paired = "$&paired"
echo "release_enable_late_ref_ns = $&release_late_ref"
echo "ref_before_phi0_enable_late_ref_ps = $&placed_ps"
echo "quiet_peak_enable_late_ref_v = $&quiet_peak"
echo "paired_enable_late_ref = $case_paired"
setplot const
destroy all
let wrong = wrong + 1 - $case_paired

* ---- figures -----------------------------------------------------------------
* A case without its edges voids both release figures.
if unmeasured gt 0
 let release_min = 0
 let release_max = 99
end
echo "release_early_ns = $&release_min"
echo "release_late_ns = $&release_max"
echo "gap_min_ns = $&gap_min"
echo "placement_error_ps = $&placement_max"
echo "pairing_errors = $&wrong"
shell tclsh $ROOT/scripts/cpu_minutes.tcl
.endc

.end
