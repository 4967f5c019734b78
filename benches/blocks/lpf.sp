lpf bench: filter values over the window and preset settling
* ------------------------------------------------------------------------------
* lpf.sp                 filter values and preset settling
* ------------------------------------------------------------------------------

.param vcp=0.85
.options method=trap

* ---- supplies ----------------------------------------------------------------
vsup vdd 0 dc {vdd}
vgnd vss 0 dc 0

* ---- small-signal copy, cp driven, vctrl loaded by the varactor estimate -----
vcp cp 0 dc {vcp} ac 1
xl cp vctrl vmida vpre0 vdd vss lpf
cvar vctrl vss 1.2p
vma vmida 0 dc 0.85
vpre0 vpre0 0 dc 0

* ---- settling copy, vmid from the bias cell at preset_sel 3 ------------------
xb vdd vdd vss ibias ibp ibn vrep cpb vmid vdd vdd vss cpb vcasp vcasn vdd vss bias
vcpb cpb 0 dc 0.85
* stand-in for the oscillator's diode-connected tail reference, estimated
xload ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5
vpre prs 0 dc 0 pulse(0 {vdd} 5n 60p 60p 1 2)
rpre prs preset 200
xs cps vctrls vmid preset vdd vss lpf
cvars vctrls vss 1.2p
* 1 MOhm and the nodesets give the open filter a DC level for the operating point
vhold hold 0 dc 0.75
rhold hold cps 1meg
.ic v(cps)=0.75 v(vctrls)=0.75 v(xs.c1top)=0.75
.nodeset v(xs.c1top)=0.75 v(cps)=0.75 v(xl.c1top)=0.85

.control
set num_threads=1

* ---- R, C1 and R3 over the window from small-signal currents -----------------
* C2, the vctrl load and the wire loads (5.67 pF) are taken off the cp current.
let crest = 5.67e-12
let cload = 1.23e-12
foreach tag 045 065 085 105 125
  let vv = $tag/100
  alterparam vcp = $&vv
  reset
  ac lin 1 1e3 1e3
  let w = 2*pi*1e3
  let ibr = -i(vcp) - j(w*crest)
  let vc = v(xl.c1top)
  let c1 = imag(ibr/vc)/w*1e12
  let r = real((1 - vc)/ibr)
  echo "c1_cp{$tag}_pf = $&c1"
  echo "r_cp{$tag}_ohm = $&r"
end
ac lin 1 1e8 1e8
let w = 2*pi*1e8
let r3 = real((1 - v(vctrl))/(j(w*cload)*v(vctrl)))
echo "r3_ohm = $&r3"

* ---- preset settling from 0.1 V away, to 1 mV and to 5 mV --------------------
tran 10p 200n
let ecp = abs(v(cps) - v(vmid))
let evc = abs(v(vctrls) - v(vmid))
let ec1 = abs(v(xs.c1top) - v(vmid))
meas tran tcp when ecp=1m fall=last
meas tran tvc when evc=1m fall=last
meas tran tc1 when ec1=1m fall=last
meas tran tcp5 when ecp=5m fall=last
meas tran tvc5 when evc=5m fall=last
meas tran tc15 when ec1=5m fall=last
meas tran vmid_end find v(vmid) at=195n
meas tran cp_30 find v(cps) at=35n
meas tran vctrl_30 find v(vctrls) at=35n
meas tran c1_30 find v(xs.c1top) at=35n
let settle_cp = (tcp - 5n)*1e9
let settle_vctrl = (tvc - 5n)*1e9
let settle_c1 = (tc1 - 5n)*1e9
let settle5_cp = (tcp5 - 5n)*1e9
let settle5_vctrl = (tvc5 - 5n)*1e9
let settle5_c1 = (tc15 - 5n)*1e9
echo "settle_cp_ns = $&settle_cp"
echo "settle_vctrl_ns = $&settle_vctrl"
echo "settle_c1_ns = $&settle_c1"
echo "settle_5mv_cp_ns = $&settle5_cp"
echo "settle_5mv_vctrl_ns = $&settle5_vctrl"
echo "settle_5mv_c1_ns = $&settle5_c1"
echo "vmid_v = $&vmid_end"
let err_cp = (vmid_end - cp_30)*1e3
let err_vctrl = (vmid_end - vctrl_30)*1e3
let err_c1 = (vmid_end - c1_30)*1e3
echo "cp_error_30ns_mv = $&err_cp"
echo "vctrl_error_30ns_mv = $&err_vctrl"
echo "c1_error_30ns_mv = $&err_c1"
.endc
.end
