pump bench: cell currents, matching, compliance and net charge
* ------------------------------------------------------------------------------
* pump.sp                pump currents, matching and net charge
* ------------------------------------------------------------------------------

.param vcp=0.85 nq=0 sup=0 sdp=0 suq=0 sdq=0 tr=0
.param overlap=200p
.options method=trap

* ---- supplies and bias -------------------------------------------------------
vsup     vdd   0  dc {vdd}
vdrive   vdrv  0  dc {vdd}
vgnd     vss   0  dc 0
xb vdd vdd vss ibias ibp ibn vrep cp vmid vdd vdd vss repmid vcasp vcasn vdd vss bias
* stand-in for the oscillator's diode-connected tail reference, estimated
xload ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5

* ---- pump, cp held by a source -----------------------------------------------
vcp cp 0 dc {vcp}
xp gupp gupbp gdnp gdnbp gupq gupbq gdnq gdnbq s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13
+ s14 s15 cp vrep ibp ibn vcasp vcasn repmid vdd vss pump
xd upp upbp dnp dnbp upq upbq dnq dnbq gupp gupbp gdnp gdnbp gupq gupbq gdnq gdnbq vdd vss pumpdrv
* estimated wire loads, the switch gates outside the drawn pump
cwgupp   gupp   0  10f
cwgupbp  gupbp  0  10f
cwgdnp   gdnp   0  10f
cwgdnbp  gdnbp  0  10f
cwgupq   gupq   0  10f
cwgupbq  gupbq  0  10f
cwgdnq   gdnq   0  10f
cwgdnbq  gdnbq  0  10f

* ---- PFD outputs -------------------------------------------------------------
* Every control comes from a copy of the PFD's W=3/1.5 output inverter on its
* own supply, so vsup carries the pump and bias alone. The sources drive the
* inverter inputs, inverted: static levels for the current runs, and with tr=1
* the pulses of code 21 (PFD Q: DN from 2.0 ns, UP from 2.625 ns; PFD P: UP
* from 2.625 ns, DN from 4.0 ns), each pair ending together one overlap after
* the later rise. The overlap is the corner's own minimum PFD pulse, measured
* below before the transient runs, because a shorter pulse is not passed by
* the real PFD and the slow corner's is about 70 ps longer than tt's.
vupp     iupp   0  dc {(1-sup)*vdd} pulse({(1-sup)*vdd} {(1-tr)*(1-sup)*vdd}      2.625n 60p 60p {1315p+overlap} 4n)
vupbp    iupbp  0  dc {sup*vdd}     pulse({sup*vdd}     {tr*vdd+(1-tr)*sup*vdd}   2.625n 60p 60p {1315p+overlap} 4n)
vdnp     idnp   0  dc {(1-sdp)*vdd} pulse({(1-sdp)*vdd} {(1-tr)*(1-sdp)*vdd}      4n     60p 60p {overlap-60p} 4n)
vdnbp    idnbp  0  dc {sdp*vdd}     pulse({sdp*vdd}     {tr*vdd+(1-tr)*sdp*vdd}   4n     60p 60p {overlap-60p} 4n)
vupq     iupq   0  dc {(1-suq)*vdd} pulse({(1-suq)*vdd} {(1-tr)*(1-suq)*vdd}      2.625n 60p 60p {overlap-60p} 4n)
vupbq    iupbq  0  dc {suq*vdd}     pulse({suq*vdd}     {tr*vdd+(1-tr)*suq*vdd}   2.625n 60p 60p {overlap-60p} 4n)
vdnq     idnq   0  dc {(1-sdq)*vdd} pulse({(1-sdq)*vdd} {(1-tr)*(1-sdq)*vdd}      2n     60p 60p {565p+overlap} 4n)
vdnbq    idnbq  0  dc {sdq*vdd}     pulse({sdq*vdd}     {tr*vdd+(1-tr)*sdq*vdd}   2n     60p 60p {565p+overlap} 4n)

.subckt pfdout in out vdrv vss
xmp out in vdrv vdrv sky130_fd_pr__pfet_01v8 W=3   L=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xmn out in vss  vss  sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends pfdout

xoupp    iupp   wupp   vdrv vss  pfdout
xoupbp   iupbp  wupbp  vdrv vss  pfdout
xodnp    idnp   wdnp   vdrv vss  pfdout
xodnbp   idnbp  wdnbp  vdrv vss  pfdout
xoupq    iupq   wupq   vdrv vss  pfdout
xoupbq   iupbq  wupbq  vdrv vss  pfdout
xodnq    idnq   wdnq   vdrv vss  pfdout
xodnbq   idnbq  wdnbq  vdrv vss  pfdout

* estimated wire loads, 40 um of met2 from each PFD to the pump
cwupp    wupp   0  6f
cwupbp   wupbp  0  6f
cwdnp    wdnp   0  6f
cwdnbp   wdnbp  0  6f
cwupq    wupq   0  6f
cwupbq   wupbq  0  6f
cwdnq    wdnq   0  6f
cwdnbq   wdnbq  0  6f

* A zero-volt source at each pump input carries the AC probe of the
* input capacitance run.
vinupp   wupp   upp   dc 0 ac 0
vinupbp  wupbp  upbp  dc 0 ac 0
vindnp   wdnp   dnp   dc 0 ac 0
vindnbp  wdnbp  dnbp  dc 0 ac 0
vinupq   wupq   upq   dc 0 ac 0
vinupbq  wupbq  upbq  dc 0 ac 0
vindnq   wdnq   dnq   dc 0 ac 0
vindnbq  wdnbq  dnbq  dc 0 ac 0

* ---- PFD alone, coincident inputs -------------------------------------------
* Its own supply keeps it out of the power figures. The loads stand for a
* DN input of pumpdrv, 40 um of met2 and a pfdc input, estimated. An UP
* input of pumpdrv adds about 10 fF more.
vpfd     vpfd   0  dc {vdd}
varm     parm   0  pulse(0 {vdd} 1n 60p 60p 1 2)
vpref    pref_s 0  pulse(0 {vdd} 3n 60p 60p 1.9n 4n)
vpfb     pfb_s  0  pulse(0 {vdd} 3n 60p 60p 1.9n 4n)
rpref    pref_s pref 100
rpfb     pfb_s  pfb  100
xpfd pref pfb parm pup pupb pdn pdnb vpfd vss pfd
cpup     pup    0  18f
cpupb    pupb   0  18f
cpdn     pdn    0  18f
cpdnb    pdnb   0  18f

* ---- cell selects, n_Q cells to pump Q ---------------------------------------
vs0 s0 0 dc {nq>0 ? vdd : 0}
vs1 s1 0 dc {nq>1 ? vdd : 0}
vs2 s2 0 dc {nq>2 ? vdd : 0}
vs3 s3 0 dc {nq>3 ? vdd : 0}
vs4 s4 0 dc {nq>4 ? vdd : 0}
vs5 s5 0 dc {nq>5 ? vdd : 0}
vs6 s6 0 dc {nq>6 ? vdd : 0}
vs7 s7 0 dc {nq>7 ? vdd : 0}
vs8 s8 0 dc {nq>8 ? vdd : 0}
vs9 s9 0 dc {nq>9 ? vdd : 0}
vs10 s10 0 dc {nq>10 ? vdd : 0}
vs11 s11 0 dc {nq>11 ? vdd : 0}
vs12 s12 0 dc {nq>12 ? vdd : 0}
vs13 s13 0 dc {nq>13 ? vdd : 0}
vs14 s14 0 dc {nq>14 ? vdd : 0}
vs15 s15 0 dc {nq>15 ? vdd : 0}

.control
set num_threads=1

* ---- minimum PFD pulse at mid-supply, second coincident edge ------------------
* A missing edge leaves its width at zero, which fails below.
tran 2p 9n
meas tran pulse_half find v(vpfd) at=1n
let pulse_half = pulse_half/2
let pulse_up = 0
let pulse_dn = 0
meas tran pup_rise when v(pup)=$&pulse_half rise=1 td=6n
meas tran pup_fall when v(pup)=$&pulse_half fall=1 td=6n
meas tran pdn_rise when v(pdn)=$&pulse_half rise=1 td=6n
meas tran pdn_fall when v(pdn)=$&pulse_half fall=1 td=6n
let pulse_up = pup_fall - pup_rise
let pulse_dn = pdn_fall - pdn_rise
let pulse_min = pulse_up
if pulse_dn < pulse_min
  let pulse_min = pulse_dn
end
if pulse_min < 1e-10
  echo "error: no PFD reset pulse of 100 ps or more"
else
  alterparam overlap = $&pulse_min
  reset
  let pulse_ps = pulse_min*1e12
  echo "pfd_min_pulse_ps = $&pulse_ps"
end

* ---- quiescent power, both pumps dumping -------------------------------------
op
let supply = v(vdd)
let low10 = 0.1*supply
let high90 = 0.9*supply
set supply = "$&supply"
set low10 = "$&low10"
set high90 = "$&high90"
let pwr = -i(vsup)*vdd*1e3
let ibias_load = @m.xload.msky130_fd_pr__nfet_01v8[id]*vdd*1e3
echo "pump_bias_power_mw = $&pwr"
echo "ibias_share_mw = $&ibias_load"

* ---- input capacitance at 100 MHz, both pumps dumping and then on -------------
foreach state 0 1
  alterparam sup = $state
  alterparam sdp = $state
  alterparam suq = $state
  alterparam sdq = $state
  reset
  foreach pin upp upbp dnp dnbp upq upbq dnq dnbq
    alter @vin{$pin}[acmag] = 1
    ac lin 1 100meg 100meg
    let cin = imag(i(vin{$pin})/v({$pin}))/(2*pi*100e6)*1e15
    let cin = real(cin)
    if $state = 0
      echo "cin_{$pin}_dump_ff = $&cin"
    else
      echo "cin_{$pin}_on_ff = $&cin"
    end
    alter @vin{$pin}[acmag] = 0
  end
end

* ---- UP and DN of each pump, 16 and 8 cells, over the window -----------------
* A current is read with its own UP or DN switch on cp and every other switch
* on the dump node.
set uplist = ( )
set dnlist = ( )
foreach tag 045 065 085 105 125
  let vv = $tag/100
  alterparam vcp = $&vv
  foreach n 16 8
    if $n = 16
      alterparam nq = 0
    else
      alterparam nq = 8
    end
    alterparam suq = 0
    alterparam sdq = 0
    alterparam sup = 1
    alterparam sdp = 0
    reset
    op
    let upp = i(vcp)*1e6
    set upp_v = "$&upp"
    alterparam sup = 0
    alterparam sdp = 1
    reset
    op
    let dnp = -i(vcp)*1e6
    set dnp_v = "$&dnp"
    if $n = 16
      alterparam nq = 16
    end
    alterparam sdp = 0
    alterparam suq = 1
    reset
    op
    let upq = i(vcp)*1e6
    set upq_v = "$&upq"
    alterparam suq = 0
    alterparam sdq = 1
    reset
    op
    let dnq = -i(vcp)*1e6
    let upp = $upp_v
    let dnp = $dnp_v
    let upq = $upq_v
    let mp = 200*(upp - dnp)/(upp + dnp)
    let mq = 200*(upq - dnq)/(upq + dnq)
    let mpq = 200*(upp + dnp - upq - dnq)/(upp + dnp + upq + dnq)
    echo "up_p{$n}_cp{$tag}_ua = $&upp"
    echo "dn_p{$n}_cp{$tag}_ua = $&dnp"
    echo "up_q{$n}_cp{$tag}_ua = $&upq"
    echo "dn_q{$n}_cp{$tag}_ua = $&dnq"
    echo "updn_p{$n}_cp{$tag}_pct = $&mp"
    echo "updn_q{$n}_cp{$tag}_pct = $&mq"
    echo "p_to_q{$n}_cp{$tag}_pct = $&mpq"
    if $n = 16
      set uplist = ( $uplist $&upp )
      set dnlist = ( $dnlist $&dnp )
    end
  end
end

* ---- compliance, pump P with 16 cells over the window ------------------------
compose upv values $uplist
compose dnv values $dnlist
let spread_up = 100*(vecmax(upv) - vecmin(upv))/mean(upv)
let spread_dn = 100*(vecmax(dnv) - vecmin(dnv))/mean(dnv)
echo "compliance_up_pct = $&spread_up"
echo "compliance_dn_pct = $&spread_dn"

* ---- net charge per cycle at code 21, 5 cells on P and 11 on Q ---------------
alterparam tr = 1
alterparam sup = 0
alterparam sdp = 0
alterparam suq = 0
alterparam sdq = 0
alterparam nq = 11
set edge = 0
foreach tag 065 085 105
  let vv = $tag/100
  alterparam vcp = $&vv
  reset
  tran 5p 40n
  meas tran qcyc integ i(vcp) from=36n to=40n
  meas tran vrep_min min v(vrep) from=36n to=40n
  meas tran vrep_max max v(vrep) from=36n to=40n
  meas tran isup avg i(vsup) from=36n to=40n
  meas tran idrive avg i(vdrive) from=36n to=40n
  let qfc = qcyc*1e15
  let vv2 = $tag/100
  let vrep_hi = (vrep_max - vv2)*1e3
  let vrep_lo = (vv2 - vrep_min)*1e3
  let psup = -isup*$supply*1e3
  let pdrive = -idrive*$supply*1e6
  echo "qnet_cp{$tag}_fc = $&qfc"
  echo "vrep_above_cp{$tag}_mv = $&vrep_hi"
  echo "vrep_below_cp{$tag}_mv = $&vrep_lo"
  echo "pump_power_cp{$tag}_mw = $&psup"
  echo "pfd_drive_power_cp{$tag}_uw = $&pdrive"
  foreach gate upp upbp dnp dnbp upq upbq dnq dnbq
    meas tran trise trig v(g{$gate}) val=$low10 rise=1 td=32n targ v(g{$gate}) val=$high90 rise=1 td=32n
    meas tran tfall trig v(g{$gate}) val=$high90 fall=1 td=32n targ v(g{$gate}) val=$low10 fall=1 td=32n
    if trise > $edge
      set edge = "$&trise"
    end
    if tfall > $edge
      set edge = "$&tfall"
    end
  end
end
let edge_ps = $edge*1e12
echo "gate_edge_max_ps = $&edge_ps"

.endc
.end
