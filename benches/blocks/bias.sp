bias bench: bias currents, pump reference, preset levels and start-up
* ------------------------------------------------------------------------------
* bias.sp                bias currents, pump reference, presets
* ------------------------------------------------------------------------------

.param tstep=1.5u tedge=100p
.csparam tsw={tstep}
.csparam vsupply={vdd}
.options method=trap

* ---- supplies ----------------------------------------------------------------
vsup  vdd  0 dc {vdd}
vsupb vddb 0 dc {vdd}
vgnd  vss  0 dc 0

* ---- bias with the pump, all 16 cells on pump P, UP on cp --------------------
vk0 icp_scale0 0 dc {vdd}
vk1 icp_scale1 0 dc {vdd}
vk2 icp_scale2 0 dc 0
vps0 preset_sel0 0 dc {vdd}
vps1 preset_sel1 0 dc {vdd}
vps2 preset_sel2 0 dc 0
xb icp_scale0 icp_scale1 icp_scale2 ibias ibp ibn vrep cp vmid preset_sel0 preset_sel1
+ preset_sel2 repmid vcasp vcasn vddb vss bias
* stand-in for the oscillator's diode-connected tail reference, estimated
xload ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5
vcp cp 0 dc 0.85
* AC probe on the tap of the oscillator tail share, off until its loop run
itap 0 xb.t115 dc 0 ac 0
xp vdd vss vss vdd vss vdd vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ cp vrep ibp ibn vcasp vcasn repmid vdd vss pump

* ---- filter resistor, read from a filter copy with cp driven -----------------
vcpl cpl 0 dc 0.85 ac 1
xl cpl vctrl vmid vss vdd vss lpf
cvar vctrl vss 1.2p
.nodeset v(xl.c1top)=0.85

* ---- preset copy, filter held, pump idle, selects stepped --------------------
* Sequence 3 0 7 0 2 5 3, one select word every tstep, from a gate's 1 kOhm.
vt0 st0 0 dc {vdd} pwl(0 {vdd} {1*tstep} {vdd} {1*tstep+tedge} 0 {2*tstep} 0 {2*tstep+tedge} {vdd}
+ {3*tstep} {vdd} {3*tstep+tedge} 0 {5*tstep} 0 {5*tstep+tedge} {vdd})
vt1 st1 0 dc {vdd} pwl(0 {vdd} {1*tstep} {vdd} {1*tstep+tedge} 0 {2*tstep} 0 {2*tstep+tedge} {vdd}
+ {3*tstep} {vdd} {3*tstep+tedge} 0 {4*tstep} 0 {4*tstep+tedge} {vdd} {5*tstep} {vdd}
+ {5*tstep+tedge} 0 {6*tstep} 0 {6*tstep+tedge} {vdd})
vt2 st2 0 dc 0 pwl(0 0 {2*tstep} 0 {2*tstep+tedge} {vdd} {3*tstep} {vdd} {3*tstep+tedge} 0
+ {5*tstep} 0 {5*tstep+tedge} {vdd} {6*tstep} {vdd} {6*tstep+tedge} 0)
rt0 st0 tsel0 1k
rt1 st1 tsel1 1k
rt2 st2 tsel2 1k
xbt vdd vdd vss ibiast ibpt ibnt vrept cpt vmidt tsel0 tsel1 tsel2 repmidt vcaspt vcasnt vdd vss
+ bias
xloadt ibiast ibiast vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5
xpt vss vdd vss vdd vss vdd vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ cpt vrept ibpt ibnt vcaspt vcasnt repmidt vdd vss pump
vpret spre 0 dc {vdd}
rpret spre pret 200
xlt cpt vctrlt vmidt pret vdd vss lpf
* vctrl node of the oscillator, largest of the three corners, estimated
cvart vctrlt vss 1.9p
.nodeset v(xlt.c1top)=0.85 v(cpt)=0.85 v(vctrlt)=0.85

* ---- start-up copy on a ramped supply ----------------------------------------
vsups vdds 0 dc 0 pwl(0 0 1u {vdd})
ecps cps 0 vdds 0 0.472
xbs vdds vdds vss ibiass ibps ibns vreps cps vmids vdds vdds vss cps vcasps vcasns vdds vss bias
vibs ibiass ibiasl 0
xloads ibiasl ibiasl vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5

.control
set num_threads=1

* ---- oscillator bias and quiescent current -----------------------------------
op
let ib = @m.xload.msky130_fd_pr__nfet_01v8[id]*1e6
echo "ibias_ua = $&ib"
let isup = -i(vsupb)*1e6
echo "bias_supply_ua = $&isup"
let itail = @m.xb.xmptvo.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
echo "tail_share_ua = $&itail"

* ---- filter resistor ---------------------------------------------------------
* C2, the vctrl load and the wire loads (5.67 pF) are taken off the cp current.
ac lin 1 1e3 1e3
let w = 2*pi*1e3
let ibr = -i(vcpl) - j(w*5.67e-12)
let rf = real((1 - v(xl.c1top))/ibr)
set rf_v = "$&rf"
echo "r_filter_ohm = $&rf"

* ---- oscillator tail share loop ---------------------------------------------
* The amplifier holds vtv at t115. A current into t115 moves the tap alone, so
* v(vtv)/v(t115) is T/(1 + T) of that loop, which gives T and its margin.
alter vcpl acmag = 0
alter itap acmag = 1u
ac dec 40 1e3 1e9
let closed = v(xb.vtv)/v(xb.t115)
let loop = closed/(1 - closed)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
let loop_low = loop_db[0]
echo "tail_loop_dc_db = $&loop_low"
meas ac tail_unity when loop_db=0 fall=1 > /dev/null
meas ac tail_phase find loop_phase at=tail_unity > /dev/null
let unity = tail_unity/1e6
let margin = 180 + tail_phase
echo "tail_loop_unity_mhz = $&unity"
echo "tail_loop_pm_deg = $&margin"
meas ac tail_turn when loop_phase=-180 fall=1 > /dev/null
meas ac tail_turn_db find loop_db at=tail_turn > /dev/null
let gain_margin = -tail_turn_db
echo "tail_loop_gain_margin_db = $&gain_margin"
alter itap acmag = 0
alter vcpl acmag = 1

* ---- Icp at each icp_scale ---------------------------------------------------
* Two bits are swept in one dc run, so each point starts from the last one.
* Results go through shell variables, because every analysis starts a new plot.
set step_min = 1e9
set step_max = -1e9
foreach high 0 1
  let b2 = $high*vsupply
  alter vk2 dc = $&b2
  dc vk0 0 $&vsupply $&vsupply vk1 0 $&vsupply $&vsupply
  let icp_all = i(vcp)*1e6
  if length(icp_all) <> 4
    echo "icp_sweep_points = $&length(icp_all)"
    quit 1
  end
  foreach low 0 1 2 3
    let k = 4*$high + $low
    let icp_k = icp_all[$low]
    echo "icp_k{$&k}_ua = $&icp_k"
    if k > 0
      let step = icp_k - $icp_prev
      if step < $step_min
        set step_min = "$&step"
      end
      if step > $step_max
        set step_max = "$&step"
      end
    end
    set icp_prev = "$&icp_k"
    if k = 3
      set icp_nominal = "$&icp_k"
      let icpr = icp_k*1e-6*$rf_v
      echo "icp_r_v = $&icpr"
    end
  end
end
alter vk0 dc = $&vsupply
alter vk1 dc = $&vsupply
alter vk2 dc = 0

* steps as a share of the nominal setting, k = 3
let share_min = $step_min/$icp_nominal*100
let share_max = $step_max/$icp_nominal*100
echo "icp_step_min_pct = $&share_min"
echo "icp_step_max_pct = $&share_max"

* ---- preset levels -----------------------------------------------------------
set offset_max = 0
set gap_min = 1e9
set gap_max = -1e9
foreach high 0 1
  let b2 = $high*vsupply
  alter vps2 dc = $&b2
  dc vps0 0 $&vsupply $&vsupply vps1 0 $&vsupply $&vsupply
  let level_all = v(vmid)
  let offset_all = abs(v(vmid) - v(xb.vsel))*1e3
  if length(level_all) <> 4
    echo "preset_sweep_points = $&length(level_all)"
    quit 1
  end
  foreach low 0 1 2 3
    let s = 4*$high + $low
    let vm = level_all[$low]
    let offset = offset_all[$low]
    echo "vmid_sel{$&s}_v = $&vm"
    if offset > $offset_max
      set offset_max = "$&offset"
    end
    if s > 0
      let gap = (vm - $level_prev)*1e3
      if gap < $gap_min
        set gap_min = "$&gap"
      end
      if gap > $gap_max
        set gap_max = "$&gap"
      end
    end
    set level_prev = "$&vm"
  end
end
echo "preset_buffer_offset_max_mv = $offset_max"
echo "preset_gap_min_mv = $gap_min"
echo "preset_gap_max_mv = $gap_max"
alter vps0 dc = $&vsupply
alter vps1 dc = $&vsupply
alter vps2 dc = 0

* ---- preset settling and start-up in one transient ---------------------------
* Each step ends settled. A step's time runs from its select edge to the last
* moment cp, C1 or vctrl is more than 1 mV from the level it ends on.
let tstop = 7*tsw
tran 1n $&tstop 0 2n
let settle_worst = 0
let drift_worst = 0
foreach n 1 2 3 4 5 6
  let t_start = $n*tsw
  let t_end = ($n + 1)*tsw
  let t_final = t_end - 10n
  let t_early = t_end - 110n
  meas tran final_$n find v(vmidt) at=$&t_final
  meas tran early_$n find v(vmidt) at=$&t_early
  meas tran prior_$n find v(vmidt) at=$&t_start
  let e_cp = abs(v(cpt) - final_$n)
  let e_c1 = abs(v(xlt.c1top) - final_$n)
  let e_vc = abs(v(vctrlt) - final_$n)
  let e_a = (e_cp + e_c1 + abs(e_cp - e_c1))/2
  let error_$n = (e_a + e_vc + abs(e_a - e_vc))/2
  meas tran cross_$n when error_$n=1m fall=last from=$&t_start to=$&t_final
  let settle = (cross_$n - t_start)*1e9
  let from_v = prior_$n
  let to_v = final_$n
  echo "settle_step{$n}_ns = $&settle"
  echo "settle_step{$n}_from_v = $&from_v"
  echo "settle_step{$n}_to_v = $&to_v"
  if settle > settle_worst
    let settle_worst = settle
  end
  let drift = abs(final_$n - early_$n)*1e3
  if drift > drift_worst
    let drift_worst = drift
  end
end
echo "settle_1mv_worst_ns = $&settle_worst"
echo "settle_drift_last_100ns_mv = $&drift_worst"
meas tran ib_start find i(vibs) at=4u
let ibs = ib_start*1e6
echo "startup_ibias_ua = $&ibs"
.endc
.end
