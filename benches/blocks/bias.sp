bias bench: bias currents, pump reference, presets and start-up
* ------------------------------------------------------------------------------
* bias.sp                bias currents, pump reference, presets
* ------------------------------------------------------------------------------

.param k0=0 k1=0 k2=1 ps0=1 ps1=0 vcp=0.85
.options method=trap

* ---- supplies ----------------------------------------------------------------
vsup vdd 0 dc {vdd}
vgnd vss 0 dc 0

* ---- bias with the pump, all 16 cells on pump P, UP on cp --------------------
vk0 icp_scale0 0 dc {k0*vdd}
vk1 icp_scale1 0 dc {k1*vdd}
vk2 icp_scale2 0 dc {k2*vdd}
vps0 preset_sel0 0 dc {ps0*vdd}
vps1 preset_sel1 0 dc {ps1*vdd}
xb icp_scale0 icp_scale1 icp_scale2 ibias ibp ibn vrep cp vmid preset_sel0 preset_sel1
+ repmid vdd vss bias
* stand-in for the oscillator's diode-connected tail reference, estimated
xload ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5
vcp cp 0 dc {vcp}
xp vdd vss vss vdd vss vdd vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ cp vrep ibp ibn repmid vdd vss pump

* ---- filter resistor, read from a filter copy with cp driven -----------------
vcpl cpl 0 dc 0.85 ac 1
xl cpl vctrl vmid vss vdd vss lpf
cvar vctrl vss 1.2p
.nodeset v(xl.c1top)=0.85

* ---- start-up copy on a ramped supply ----------------------------------------
vsups vdds 0 dc 0 pwl(0 0 1u {vdd})
ecps cps 0 vdds 0 0.472
xbs vss vss vdds ibiass ibps ibns vreps cps vmids vdds vss cps vdds vss bias
vibs ibiass ibiasl 0
xloads ibiasl ibiasl vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5

.control
set num_threads=1

* ---- oscillator bias and quiescent power -------------------------------------
op
let ib = @m.xload.msky130_fd_pr__nfet_01v8[id]*1e6
echo "ibias_ua = $&ib"

* ---- filter resistor ---------------------------------------------------------
* C2, the vctrl load and the wire loads (4.78 pF) are taken off the cp current.
ac lin 1 1e3 1e3
let w = 2*pi*1e3
let ibr = -i(vcpl) - j(w*4.78e-12)
let rf = real((1 - v(xl.c1top))/ibr)
set rf_v = "$&rf"
echo "r_filter_ohm = $&rf"

* ---- Icp at each icp_scale ---------------------------------------------------
foreach k 0 1 2 3 4 5 6 7
  let b0 = $k % 2
  let b1 = floor($k/2) % 2
  let b2 = floor($k/4)
  alterparam k0 = $&b0
  alterparam k1 = $&b1
  alterparam k2 = $&b2
  reset
  op
  let icp = i(vcp)*1e6
  echo "icp_k{$k}_ua = $&icp"
  if $k = 4
    let icpr = i(vcp)*$rf_v
    echo "icp_r_v = $&icpr"
  end
end
alterparam k0 = 0
alterparam k1 = 0
alterparam k2 = 1

* ---- preset levels -----------------------------------------------------------
foreach s 0 1 2 3
  let b0 = $s % 2
  let b1 = floor($s/2)
  alterparam ps0 = $&b0
  alterparam ps1 = $&b1
  reset
  op
  echo "vmid_sel{$s}_v = $&v(vmid)"
end

* ---- start-up from a 1 us supply ramp ----------------------------------------
alterparam ps0 = 1
alterparam ps1 = 0
reset
tran 2n 4u
meas tran ib_start find i(vibs) at=4u
let ibs = ib_start*1e6
echo "startup_ibias_ua = $&ibs"
.endc
.end
