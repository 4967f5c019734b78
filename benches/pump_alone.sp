pump alone: UP and DN currents over the lock window
* ------------------------------------------------------------------------------
* pump_alone.sp          pump currents over the cp window, all cells on P
* ------------------------------------------------------------------------------

.param mode=1
.param vmid=0.85

* ---- supplies ------------------------------------------------------------------
vsup     vdd   0  dc {vdd}
vgnd     vss   0  dc 0

* ---- PMOS gate biases ----------------------------------------------------------
* A copy of the unit's source and cascode, diode-connected across both, carries
* 75 uA and sets ibp. vcasp comes from a narrow diode on its own 75 uA, sized
* to leave the source about 0.3 V at slow.
xmpref   refs    ibp    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=80 L=2   nf=8
xmprefc  ibp     vcasp  refs  vdd  sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4
iref_p   ibp     0      75u
xmpcb    vcasp   vcasp  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1  L=0.5 nf=1
icb_p    vcasp   0      75u

* ---- NMOS gate biases ----------------------------------------------------------
xmnref   refn    ibn    vss   vss  sky130_fd_pr__nfet_01v8     W=16 L=2   nf=2
xmnrefc  ibn     vcasn  refn  vss  sky130_fd_pr__nfet_01v8     W=16 L=0.5 nf=2
iref_n   vdd     ibn    75u
xmncb    vcasn   vcasn  vss   vss  sky130_fd_pr__nfet_01v8     W=2  L=1   nf=1
icb_n    vdd     vcasn  75u

* ---- switch gates and selects through inverters held at the rails ----------------
* mode=1 steers pump P's UP to cp with its DN dumping to vrep, mode=0 the
* reverse. Pump Q carries no cell and dumps both ways.
.subckt drive in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 W=3   L=0.15
xmn out in vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
.ends drive

vmode1   on    0  dc {mode*vdd}
vmode0   off   0  dc {(1-mode)*vdd}
xgupbp   on    gupbp  vdd vss drive
xgupp    off   gupp   vdd vss drive
xgdnp    on    gdnp   vdd vss drive
xgdnbp   off   gdnbp  vdd vss drive
xgupbq   vss   gupbq  vdd vss drive
xgupq    vdd   gupq   vdd vss drive
xgdnq    vdd   gdnq   vdd vss drive
xgdnbq   vss   gdnbq  vdd vss drive
xsel     vdd   sel    vdd vss drive

* ---- pump, cp swept, vrep and repmid held at mid-window ----------------------------
vcp      cp      0  dc {vmid}
vvrep    vrep    0  dc {vmid}
vrepmid  repmid  0  dc {vmid}
xp gupp gupbp gdnp gdnbp gupq gupbq gdnq gdnbq sel sel sel sel sel sel sel sel sel sel sel sel
+ sel sel sel sel cp vrep ibp ibn vcasp vcasn repmid vdd vss pump

.control
* ---- UP current over the window ----
alterparam mode=1
reset
dc vcp 0.65 1.05 0.01
let iup = i(vcp)
meas dc up_min min iup
meas dc up_max max iup
meas dc up_mean avg iup
meas dc up_mid find iup at=0.85

* ---- DN current over the window ----
alterparam mode=0
reset
dc vcp 0.65 1.05 0.01
let idn = -i(vcp)
meas dc dn_min min idn
meas dc dn_max max idn
meas dc dn_mean avg idn
meas dc dn_mid find idn at=0.85

* ---- figures ----
* The UP measures stay in the first sweep's plot, dc1. A pump with no UP or
* DN current, or one of the wrong sign, gets a zero divisor so that the run
* fails.
let up_divisor = dc1.up_mean
let dn_divisor = dn_mean
if up_divisor <= 0
  let up_divisor = 0
end
if dn_divisor <= 0
  let dn_divisor = 0
end
let up_pct = 100 * (dc1.up_max - dc1.up_min) / up_divisor
let dn_pct = 100 * (dn_max - dn_min) / dn_divisor
let window_pct = up_pct
if dn_pct > up_pct
  let window_pct = dn_pct
end
let updn_pct = 200 * (dc1.up_mid - dn_mid) / (dc1.up_mid + dn_mid)
let iup_ma = dc1.up_mid * 1e3
let idn_ma = dn_mid * 1e3
echo "iup_ma = $&iup_ma"
echo "idn_ma = $&idn_ma"
echo "up_window_pct = $&up_pct"
echo "dn_window_pct = $&dn_pct"
echo "window_pct = $&window_pct"
echo "updn_pct = $&updn_pct"
shell tclsh $ROOT/scripts/cpu_minutes.tcl
.endc

.end
