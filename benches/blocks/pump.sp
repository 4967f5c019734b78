pump bench: cell currents, matching, compliance and net charge
* ------------------------------------------------------------------------------
* pump.sp                pump currents, matching and net charge
* ------------------------------------------------------------------------------

.param vcp=0.85 nq=0 sup=0 sdp=0 suq=0 sdq=0 tr=0
.options method=trap

* ---- supplies and bias -------------------------------------------------------
vsup vdd 0 dc {vdd}
vgnd vss 0 dc 0
xb vss vss vdd ibias ibp ibn vrep cp vmid vdd vss repmid vdd vss bias
* stand-in for the oscillator's diode-connected tail reference, estimated
xload ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5

* ---- pump, cp held by a source -----------------------------------------------
vcp cp 0 dc {vcp}
xp upp upbp dnp dnbp upq upbq dnq dnbq s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ cp vrep ibp ibn repmid vdd vss pump

* ---- static levels for the current runs, pulses for the charge run -----------
* Each switch gate is driven through 200 Ohm with 60 ps edges, like a PFD output.
* With tr=1 the sources give the pulses of code 21 (PFD Q: DN 2.0 to 2.725 ns,
* UP 2.625 to 2.725 ns; PFD P: UP 2.625 to 4.1 ns, DN 4.0 to 4.1 ns).
vupp gupp 0 dc {sup*vdd} pulse({sup*vdd} {tr*vdd+(1-tr)*sup*vdd} 2.625n 60p 60p 1.415n 4n)
vupbp gupbp 0 dc {(1-sup)*vdd} pulse({(1-sup)*vdd} {(1-tr)*(1-sup)*vdd} 2.625n 60p 60p 1.415n 4n)
vdnp gdnp 0 dc {sdp*vdd} pulse({sdp*vdd} {tr*vdd+(1-tr)*sdp*vdd} 4n 60p 60p 40p 4n)
vdnbp gdnbp 0 dc {(1-sdp)*vdd} pulse({(1-sdp)*vdd} {(1-tr)*(1-sdp)*vdd} 4n 60p 60p 40p 4n)
vupq gupq 0 dc {suq*vdd} pulse({suq*vdd} {tr*vdd+(1-tr)*suq*vdd} 2.625n 60p 60p 40p 4n)
vupbq gupbq 0 dc {(1-suq)*vdd} pulse({(1-suq)*vdd} {(1-tr)*(1-suq)*vdd} 2.625n 60p 60p 40p 4n)
vdnq gdnq 0 dc {sdq*vdd} pulse({sdq*vdd} {tr*vdd+(1-tr)*sdq*vdd} 2n 60p 60p 665p 4n)
vdnbq gdnbq 0 dc {(1-sdq)*vdd} pulse({(1-sdq)*vdd} {(1-tr)*(1-sdq)*vdd} 2n 60p 60p 665p 4n)
rupp gupp upp 200
rupbp gupbp upbp 200
rdnp gdnp dnp 200
rdnbp gdnbp dnbp 200
rupq gupq upq 200
rupbq gupbq upbq 200
rdnq gdnq dnq 200
rdnbq gdnbq dnbq 200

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

* ---- quiescent power, both pumps dumping -------------------------------------
op
let pwr = -i(vsup)*vdd*1e3
let ibias_load = @m.xload.msky130_fd_pr__nfet_01v8[id]*vdd*1e3
echo "pump_bias_power_mw = $&pwr"
echo "ibias_share_mw = $&ibias_load"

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
foreach tag 065 085 105
  let vv = $tag/100
  alterparam vcp = $&vv
  reset
  tran 5p 40n
  meas tran qcyc integ i(vcp) from=36n to=40n
  meas tran vrep_min min v(vrep) from=36n to=40n
  meas tran vrep_max max v(vrep) from=36n to=40n
  let qfc = qcyc*1e15
  let vv2 = $tag/100
  let vrep_hi = (vrep_max - vv2)*1e3
  let vrep_lo = (vv2 - vrep_min)*1e3
  echo "qnet_cp{$tag}_fc = $&qfc"
  echo "vrep_above_cp{$tag}_mv = $&vrep_hi"
  echo "vrep_below_cp{$tag}_mv = $&vrep_lo"
end
.endc
.end
