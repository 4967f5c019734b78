position bench: lock position against code from the net charge per cycle
* ------------------------------------------------------------------------------
* position.sp            lock position error against code
* ------------------------------------------------------------------------------

.param vcp=0.65 tedge=60p cvco=1.76p
.options method=trap

* ---- supplies ----------------------------------------------------------------
vsup     vdd    0  dc {vdd}
vgnd     vss    0  dc 0

* ---- reference, Phi0 and Phi180 ----------------------------------------------
* The reference edges and the code bits are written by the control section,
* one segment of whole cycles a code. Phi0 rises at 1 ns and every 4 ns after.
vref     refsrc 0  dc 0 pwl(0 0 1n 0)
rref     refsrc ref    50
vphi0    p0src  0  pulse(0     {vdd} {1n-tedge/2} {tedge} {tedge} {2n-tedge} 4n)
vphi180  p1src  0  pulse({vdd} 0     {1n-tedge/2} {tedge} {tedge} {2n-tedge} 4n)
rphi0    p0src  phi0   100
rphi180  p1src  phi180 100
varm     armsrc 0  dc 0 pwl(0 0 1n 0)
rarm     armsrc arm    100

* ---- reference path and phase detectors --------------------------------------
xrefbuf  ref ref_p ref_q ref_r vdd vss                                refbuf
xpfdp    ref_p phi0   arm upp upbp dnp dnbp vdd vss                    pfd
xpfdq    ref_q phi180 arm upq upbq dnq dnbq vdd vss                    pfd

* estimated wire loads, as in the analog core
cwrefp   ref_p  vss  9f
cwrefq   ref_q  vss  9f
cwrefr   ref_r  vss  9f
cwphi0   phi0   vss  12f
cwphi180 phi180 vss  12f
cwarm    arm    vss  10f
cwupp    upp    vss  6f
cwupbp   upbp   vss  6f
cwdnp    dnp    vss  6f
cwdnbp   dnbp   vss  6f
cwupq    upq    vss  6f
cwupbq   upbq   vss  6f
cwdnq    dnq    vss  6f
cwdnbq   dnbq   vss  6f
* inputs left out of this deck, estimated: retime and clkdiv4 on ref_r, the
* PFDC on Phi0, Phi180 and on UP and DN of both detectors
cinrefr  ref_r  vss  8f
cinphi0  phi0   vss  3f
cinphi1  phi180 vss  3f
cinupp   upp    vss  2f
cindnp   dnp    vss  2f
cinupq   upq    vss  2f
cindnq   dnq    vss  2f

* ---- code path ---------------------------------------------------------------
* Every bit comes from an inverter the size of the retime output stage.
vc0      s0     0  dc {vdd} pwl(0 {vdd} 1n {vdd})
vc1      s1     0  dc {vdd} pwl(0 {vdd} 1n {vdd})
vc2      s2     0  dc {vdd} pwl(0 {vdd} 1n {vdd})
vc3      s3     0  dc {vdd} pwl(0 {vdd} 1n {vdd})
vc4      s4     0  dc {vdd} pwl(0 {vdd} 1n {vdd})
xcp0     code0  s0  vdd vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
xcn0     code0  s0  vss vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
xcp1     code1  s1  vdd vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
xcn1     code1  s1  vss vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
xcp2     code2  s2  vdd vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
xcn2     code2  s2  vss vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
xcp3     code3  s3  vdd vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
xcn3     code3  s3  vss vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
xcp4     code4  s4  vdd vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68
xcn4     code4  s4  vss vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
* decode loads its selects on a strobe in each quiet middle, every 2 ns so that
* both coarse values are served, 350 ps after each segment's code is applied
vstrobe  sstrobe 0 pulse(0 {vdd} {4n-tedge/2} {tedge} {tedge} {540p-tedge} 2n)
rstrobe  sstrobe strobe 500
xdecode  code0 code1 code2 code3 code4 strobe sel0 sel1 sel2 sel3 sel4 sel5 sel6
+        sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss   decode

* ---- pump, bias and filter ---------------------------------------------------
* vmeas carries the pump's charge into the filter. icp_scale is 3 and the
* preset is off.
xpumpdrv upp upbp dnp dnbp upq upbq dnq dnbq gupp gupbp gdnp gdnbp gupq gupbq
+        gdnq gdnbq vdd vss                                            pumpdrv
xpump    gupp gupbp gdnp gdnbp gupq gupbq gdnq gdnbq sel0 sel1 sel2 sel3 sel4
+        sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 cp vrep
+        ibp ibn vcasp vcasn repmid vdd vss                            pump
xbias    vdd vdd vss ibias ibp ibn vrep cp vmid vdd vss vss repmid vcasp vcasn
+        vdd vss                                                       bias
* estimated wire loads, the switch gates outside the drawn pump
cwgupp   gupp   vss  10f
cwgupbp  gupbp  vss  10f
cwgdnp   gdnp   vss  10f
cwgdnbp  gdnbp  vss  10f
cwgupq   gupq   vss  10f
cwgupbq  gupbq  vss  10f
cwgdnq   gdnq   vss  10f
cwgdnbq  gdnbq  vss  10f
vmeas    cp     cpf    dc 0
xlpf     cpf vctrl vmid vss vdd vss                                    lpf
* the oscillator's vctrl node from the oscillator bench (1.76 pF at tt)
cvco     vctrl  vss  {cvco}
* stand-in for the oscillator's diode-connected tail reference, estimated
xload    ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5

* The filter starts at vcp. The bias cell alone does not converge by plain
* Newton iteration, and the gmin stepping it falls back on drives the
* varactors' cosh out of range unless the filter and bias nodes are nodeset.
.ic v(cp)={vcp} v(cpf)={vcp} v(xlpf.c1top)={vcp} v(vctrl)={vcp}
.nodeset v(cp)={vcp} v(cpf)={vcp} v(vctrl)={vcp} v(xlpf.c1top)={vcp}
.nodeset v(xlpf.xc1b.p2)={vcp} v(xlpf.xr1.rb)={vcp} v(xlpf.xr3.rb)={vcp}
.nodeset v(vrep)={vcp} v(repmid)={vcp} v(ibp)=1.07 v(ibn)=0.82 v(ibias)=0.8

.control
set num_threads=1
set norefvalue

let supply = @vsup[dc]
let half = supply/2

* ---- segments ----------------------------------------------------------------
* Codes c and 32-c give both pumps the same cells with the roles of UP and DN
* swapped, so a short pulse and a long one meet the same cells. The replica
* loop in the bias takes about eight cycles to settle after a code change.
compose codes  values 0 5 8 11 16 21 27
let ncyc   = 8
let period = 4n
let lsb    = 125p
let tedge  = 60p
let tlat   = 95p
let tcode  = 350p
let nseg   = length(codes)

* Coarse 0 segments start in the quiet middle, 1 ns before Phi0, and coarse 1
* segments 2 ns later. arm is released at the first start, and at the coarse
* change it drops for a cycle and is released in the new quiet middle, so
* each detector pairs the reference with the intended divider edge.
let starts = codes*0
let t = 4n
let tdrop = 0
let j = 0
while j < nseg
  if j > 0
    if codes[j] >= 16 & codes[j-1] < 16
      let tdrop = t
      let t = t + 6n
    end
  end
  let starts[j] = t
  let t = t + ncyc*period
  let j = j + 1
end
let tstop = t + 0.5n
if tdrop = 0
  echo "error: the segments have no coarse change"
  quit 1
end

* ---- reference edges ---------------------------------------------------------
* Each Phi0 edge takes the code of the last segment that starts no later than
* 1.5 ns after it, and the reference follows it by the code less the estimated
* latency of refbuf.
let nframe = floor(tstop/period)
let refv = vector(8*nframe + 2)*0
let k = 0
while k < nframe
  let tphi = 1n + k*period
  let j = 0
  let owner = 0
  while j < nseg
    if starts[j] - 1.5n <= tphi
      let owner = j
    end
    let j = j + 1
  end
  let edge = tphi + codes[owner]*lsb - tlat
  let refv[8*k + 2] = edge - tedge/2
  let refv[8*k + 4] = edge + tedge/2
  let refv[8*k + 5] = supply
  let refv[8*k + 6] = edge + 2n - tedge/2
  let refv[8*k + 7] = supply
  let refv[8*k + 8] = edge + 2n + tedge/2
  let k = k + 1
end

* ---- code bits and arm -------------------------------------------------------
* A bit source drives the inverted bit, and every segment's code is applied
* tcode before its start, after the last pulse of the previous one.
foreach bit 0 1 2 3 4
  let weight = 2^$bit
  let bitv = vector(4*nseg + 2)*0
  let bitlevel = supply*(1 - floor(codes[0]/weight) + 2*floor(codes[0]/(2*weight)))
  let bitv[1] = bitlevel
  let j = 0
  while j < nseg
    let tchange = starts[j] - tcode
    let bitv[4*j + 2] = tchange - tedge/2
    let bitv[4*j + 3] = bitlevel
    let bitlevel = supply*(1 - floor(codes[j]/weight) + 2*floor(codes[j]/(2*weight)))
    let bitv[4*j + 4] = tchange + tedge/2
    let bitv[4*j + 5] = bitlevel
    let j = j + 1
  end
  let bit{$bit}v = bitv
end

let jb = 0
let j = nseg - 1
while j > 0
  if codes[j] >= 16
    let jb = j
  end
  let j = j - 1
end
let armv = vector(16)*0
let armv[2]  = starts[0] - tedge/2
let armv[4]  = starts[0] + tedge/2
let armv[5]  = supply
let armv[6]  = tdrop - tedge/2
let armv[7]  = supply
let armv[8]  = tdrop + tedge/2
let armv[10] = starts[jb] - tedge/2
let armv[12] = starts[jb] + tedge/2
let armv[13] = supply
let armv[14] = tstop
let armv[15] = supply

* ---- one run at each end of the lock window ------------------------------------
foreach tag 065 105
  let vv = $tag/100
  alterparam vcp = $&vv
  reset
  alter @vref[pwl] = refv
  alter @varm[pwl] = armv
  alter @vc0[pwl] = bit0v
  alter @vc1[pwl] = bit1v
  alter @vc2[pwl] = bit2v
  alter @vc3[pwl] = bit3v
  alter @vc4[pwl] = bit4v
  save v(ref_p) v(ref_q) v(phi0) v(phi180) v(cp) v(vrep) v(vctrl) v(arm) i(vmeas) i(vsup)
  save v(upp) v(dnp) v(upq) v(dnq) v(sel0) v(sel15)
  save v(gupbp) v(gdnp) v(gupbq) v(gdnq)
  save v(xpump.upsum_p) v(xpump.dnsum_p) v(xpump.upsum_q) v(xpump.dnsum_q)
  save @m.xpump.xmup.msky130_fd_pr__pfet_01v8[id]  @m.xpump.xmupd.msky130_fd_pr__pfet_01v8[id]
  save @m.xpump.xmdp.msky130_fd_pr__nfet_01v8[id]  @m.xpump.xmdpd.msky130_fd_pr__nfet_01v8[id]
  save @m.xpump.xmuq.msky130_fd_pr__pfet_01v8[id]  @m.xpump.xmuqd.msky130_fd_pr__pfet_01v8[id]
  save @m.xpump.xmdq.msky130_fd_pr__nfet_01v8[id]  @m.xpump.xmdqd.msky130_fd_pr__nfet_01v8[id]
  tran 2p $&tstop 0 10p

  * switch currents, UP and DN both as magnitudes
  let iupp  = @m.xpump.xmup.msky130_fd_pr__pfet_01v8[id]
  let idnp  = @m.xpump.xmdp.msky130_fd_pr__nfet_01v8[id]
  let iupq  = @m.xpump.xmuq.msky130_fd_pr__pfet_01v8[id]
  let idnq  = @m.xpump.xmdq.msky130_fd_pr__nfet_01v8[id]
  let iupdp = @m.xpump.xmupd.msky130_fd_pr__pfet_01v8[id]
  let idndp = @m.xpump.xmdpd.msky130_fd_pr__nfet_01v8[id]
  let iupdq = @m.xpump.xmuqd.msky130_fd_pr__pfet_01v8[id]
  let idndq = @m.xpump.xmdqd.msky130_fd_pr__nfet_01v8[id]
  let dump  = v(vrep) - v(cp)

  * ---- per segment, the last cycle -----------------------------------------
  * The cycle runs from 0.35 ns before the quiet middle, so it ends where the
  * next code is applied. Both divider edges fall 1 and 3 ns into it.
  let qnet  = codes*0
  let qlast = codes*0
  let place = codes*0
  let qsw   = vector(4*nseg)*0
  let cur   = vector(4*nseg)*0
  let width = vector(4*nseg)*0
  let ideal = vector(2*nseg)*0
  let offset_dump = codes*0
  let level = codes*0
  let failed = 0
  let j = 0
  while j < nseg
    let frame = starts[j] + (ncyc - 1)*period
    let w0 = frame - tcode
    let w1 = w0 + period
    let wp = w0 - period
    let td = frame + 0.5n
    let q0 = frame - 0.3n
    let q1 = frame + 0.9n

    let qa = 1
    let qb = 1
    meas tran qa integ i(vmeas) from=$&w0 to=$&w1
    meas tran qb integ i(vmeas) from=$&wp to=$&w0
    let qnet[j] = qa
    let qlast[j] = qb

    let tp0 = -1
    let tp1 = -1
    let trp = -1
    let trq = -1
    meas tran tp0 when v(phi0)=$&half rise=1 td=$&td
    meas tran tp1 when v(phi180)=$&half rise=1 td=$&td
    meas tran trp when v(ref_p)=$&half rise=1 td=$&td
    meas tran trq when v(ref_q)=$&half rise=1 td=$&td
    if tp0 < 0 | tp1 < 0 | trp < 0 | trq < 0
      let failed = 1
    end
    if codes[j] < 16
      let lead = trp - tp0
      let lag = tp1 - trq
      let place[j] = 16*lead/(lead + lag)
    else
      let lead = trq - tp1
      let lag = tp0 - trp
      let place[j] = 16 + 16*lead/(lead + lag)
    end
    let ideal[2*j] = tp0 - trp
    let ideal[2*j + 1] = tp1 - trq

    * switch charge, dump current in the quiet half, gate width at mid-supply
    let m = 0
    foreach name upbp dnp upbq dnq
      if m = 0
        meas tran qs integ iupp from=$&w0 to=$&w1
        meas tran ic avg iupdp from=$&q0 to=$&q1
      end
      if m = 1
        meas tran qs integ idnp from=$&w0 to=$&w1
        meas tran ic avg idndp from=$&q0 to=$&q1
      end
      if m = 2
        meas tran qs integ iupq from=$&w0 to=$&w1
        meas tran ic avg iupdq from=$&q0 to=$&q1
      end
      if m = 3
        meas tran qs integ idnq from=$&w0 to=$&w1
        meas tran ic avg idndq from=$&q0 to=$&q1
      end
      let ton = -1
      let toff = -1
      if m = 0 | m = 2
        meas tran ton when v(g{$name})=$&half fall=1 td=$&td
        meas tran toff when v(g{$name})=$&half rise=1 td=$&ton
      else
        meas tran ton when v(g{$name})=$&half rise=1 td=$&td
        meas tran toff when v(g{$name})=$&half fall=1 td=$&ton
      end
      if ton < 0 | toff < 0
        let failed = 1
      end
      let qsw[4*j + m] = qs
      let cur[4*j + m] = ic
      let width[4*j + m] = toff - ton
      let m = m + 1
    end
    meas tran dq avg dump from=$&q0 to=$&q1
    meas tran vm avg v(cp) from=$&w0 to=$&w1
    let offset_dump[j] = dq
    let level[j] = vm
    let j = j + 1
  end
  if failed
    echo "error: a divider, reference or switch edge is missing"
    quit 1
  end

  * ---- offset and its parts, in LSB ------------------------------------------
  * A late reference lengthens the DN pulse that opens the cycle and shortens
  * the UP pulse that closes it, so those two currents give the charge per
  * LSB. The offset is split exactly into the weight error (the pumps' mean
  * currents against their cell counts, with the placement of the stimulus),
  * the width error of each pump's UP against its DN at the switch gates, the
  * UP to DN current mismatch in the quiet half, the switch charge beyond that
  * current times the gate width (edge), and the charge that reaches cp outside
  * the switch channels.
  let j = 0
  while j < nseg
    let c = codes[j]
    if c < 16
      let slope = -(cur[4*j + 1] + cur[4*j + 2])*lsb
    else
      let slope = -(cur[4*j + 3] + cur[4*j])*lsb
    end
    set name = c$&c
    set name = {$name}_cp{$tag}
    let timing = 0
    let mismatch = 0
    let edge = 0
    let channel = 0
    let placed = 0
    foreach pump 0 1
      let up = 4*j + 2*$pump
      let dn = up + 1
      let mean = (cur[up] + cur[dn])/2
      let placed = placed + mean*ideal[2*j + $pump]
      let timing = timing + mean*(width[up] - width[dn] - ideal[2*j + $pump])
      let mismatch = mismatch + (cur[up] - cur[dn])*(width[up] + width[dn])/2
      let edge = edge + (qsw[up] - cur[up]*width[up]) - (qsw[dn] - cur[dn]*width[dn])
      let channel = channel + qsw[up] - qsw[dn]
    end
    let error = place[j] - c
    let total = error - qnet[j]/slope
    let qfc = qnet[j]*1e15
    let settle = (qnet[j] - qlast[j])*1e15
    let weight = error - placed/slope
    let timing = -timing/slope
    let mismatch = -mismatch/slope
    let edge = -edge/slope
    let cap = -(qnet[j] - channel)/slope
    let dump_mv = offset_dump[j]*1e3
    let cp_v = level[j]
    let icp = -slope/lsb*1e3
    echo "{$name}_offset_lsb = $&total"
    echo "{$name}_icp_ma = $&icp"
    echo "{$name}_qnet_fc = $&qfc"
    echo "{$name}_settle_fc = $&settle"
    echo "{$name}_placement_lsb = $&error"
    echo "{$name}_timing_lsb = $&timing"
    echo "{$name}_mismatch_lsb = $&mismatch"
    echo "{$name}_edge_lsb = $&edge"
    echo "{$name}_cap_lsb = $&cap"
    echo "{$name}_weight_lsb = $&weight"
    echo "{$name}_vrep_minus_cp_mv = $&dump_mv"
    echo "{$name}_cp_v = $&cp_v"
    let m = 0
    foreach part up_p dn_p up_q dn_q
      let ua = cur[4*j + m]*1e6
      let ps = width[4*j + m]*1e12
      let fc = (qsw[4*j + m] - cur[4*j + m]*width[4*j + m])*1e15
      echo "{$name}_{$part}_ua = $&ua"
      echo "{$name}_{$part}_width_ps = $&ps"
      echo "{$name}_{$part}_edge_fc = $&fc"
      let m = m + 1
    end
    let j = j + 1
  end
end
rusage totaltime
.endc
.end
