v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch   pump reference, replica amplifier, buffers, bias} -400 -500 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=icp_scale0}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=icp_scale1}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=icp_scale2}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=ibp}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=ibn}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=vrep}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=cp}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=vmid}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=preset_sel0}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=preset_sel1}
C {devices/iopin.sym} -400 -180 0 0 {name=p12 lab=repmid}
C {devices/iopin.sym} -400 -160 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p14 lab=vss}
T {beta multiplier and start-up} -60 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 110 0 0 {name=MPB2 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 140 0 1 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -20 110 0 0 {name=l6 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 80 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 110 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNB1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 1 {name=l9 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -20 220 0 0 {name=l10 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 250 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 330 0 0 {name=MNB2 L=1 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 300 0 1 {name=l13 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 330 0 0 {name=l14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 360 0 1 {name=l15 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 20 330 0 1 {name=l16 sig_type=std_logic lab=vss}
T {mult=4  K of the beta multiplier} 110 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 440 0 0 {name=RB W=1 L=3.8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 410 0 1 {name=l17 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 0 470 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 440 0 0 {name=l19 sig_type=std_logic lab=vss}
T {sets 10 uA} 110 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=MPSU L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 580 0 1 {name=l20 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} -20 550 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 520 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 550 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {L=8  weak pull-up of the start-up node} 110 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MNSU1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l24 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} -20 660 0 0 {name=l25 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 690 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 660 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 770 0 0 {name=MNSU2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 740 0 1 {name=l28 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 770 0 0 {name=l29 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 20 800 0 1 {name=l30 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 770 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=MPIB L=1 W=8 nf=1 mult=10 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 910 0 1 {name=l32 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 880 0 0 {name=l33 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 850 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 880 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {mult=10  100 uA to the oscillator} 110 870 0 0 0.2 0.2 {}
T {amplifier tails} 360 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MPTRP L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 30 0 1 {name=l36 sig_type=std_logic lab=trp}
C {devices/lab_pin.sym} 400 0 0 0 {name=l37 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 110 0 0 {name=MPTDP L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 140 0 1 {name=l40 sig_type=std_logic lab=tdp}
C {devices/lab_pin.sym} 400 110 0 0 {name=l41 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 440 80 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 110 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 220 0 0 {name=MPTMP L=1 W=8 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 250 0 1 {name=l44 sig_type=std_logic lab=tmp}
C {devices/lab_pin.sym} 400 220 0 0 {name=l45 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 440 190 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 220 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {mult=4  slew for the preset step into C1} 530 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 330 0 0 {name=MNTVR L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 300 0 1 {name=l48 sig_type=std_logic lab=tvr}
C {devices/lab_pin.sym} 400 330 0 0 {name=l49 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 440 360 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 330 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=MNTRN L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 410 0 1 {name=l52 sig_type=std_logic lab=trn}
C {devices/lab_pin.sym} 400 440 0 0 {name=l53 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 440 470 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 440 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 550 0 0 {name=MNTDN L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 520 0 1 {name=l56 sig_type=std_logic lab=tdn}
C {devices/lab_pin.sym} 400 550 0 0 {name=l57 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 440 580 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 550 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=MNTMN L=1 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 630 0 1 {name=l60 sig_type=std_logic lab=tmn}
C {devices/lab_pin.sym} 400 660 0 0 {name=l61 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 440 690 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 660 0 1 {name=l63 sig_type=std_logic lab=vss}
T {supply ladder} 780 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_xhigh_po.sym} 840 0 0 0 {name=RL1 W=1 L=39.1 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 30 0 1 {name=l65 sig_type=std_logic lab=t095}
C {devices/lab_pin.sym} 820 0 0 0 {name=l66 sig_type=std_logic lab=vss}
T {17 of 36 units of vdd} 950 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 840 110 0 0 {name=RL2 W=1 L=4.6 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 80 0 1 {name=l67 sig_type=std_logic lab=t095}
C {devices/lab_pin.sym} 840 140 0 1 {name=l68 sig_type=std_logic lab=t085}
C {devices/lab_pin.sym} 820 110 0 0 {name=l69 sig_type=std_logic lab=vss}
T {2 of 36 units of vdd} 950 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 840 220 0 0 {name=RL3 W=1 L=4.6 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 190 0 1 {name=l70 sig_type=std_logic lab=t085}
C {devices/lab_pin.sym} 840 250 0 1 {name=l71 sig_type=std_logic lab=t075}
C {devices/lab_pin.sym} 820 220 0 0 {name=l72 sig_type=std_logic lab=vss}
T {2 of 36 units of vdd} 950 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 840 330 0 0 {name=RL4 W=1 L=13.8 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 300 0 1 {name=l73 sig_type=std_logic lab=t075}
C {devices/lab_pin.sym} 840 360 0 1 {name=l74 sig_type=std_logic lab=t045}
C {devices/lab_pin.sym} 820 330 0 0 {name=l75 sig_type=std_logic lab=vss}
T {6 of 36 units of vdd} 950 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 840 440 0 0 {name=RL5 W=1 L=20.7 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 410 0 1 {name=l76 sig_type=std_logic lab=t045}
C {devices/lab_pin.sym} 840 470 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 440 0 0 {name=l78 sig_type=std_logic lab=vss}
T {9 of 36 units of vdd} 950 430 0 0 0.2 0.2 {}
T {pump reference} 1200 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MPREF L=2 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l79 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l80 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {same device as the pump unit source} 1370 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 110 0 0 {name=MNVR1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 80 0 1 {name=l83 sig_type=std_logic lab=vra}
C {devices/lab_pin.sym} 1240 110 0 0 {name=l84 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1280 140 0 1 {name=l85 sig_type=std_logic lab=tvr}
C {devices/lab_pin.sym} 1280 110 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=MNVR2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l87 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l88 sig_type=std_logic lab=t095}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l89 sig_type=std_logic lab=tvr}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 330 0 0 {name=MPVR1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 360 0 1 {name=l91 sig_type=std_logic lab=vra}
C {devices/lab_pin.sym} 1240 330 0 0 {name=l92 sig_type=std_logic lab=vra}
C {devices/lab_pin.sym} 1280 300 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 330 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 440 0 0 {name=MPVR2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l95 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l96 sig_type=std_logic lab=vra}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1260 550 0 0 {name=RF W=1 L=383.7 model=res_high_po spiceprefix=X mult=6}
C {devices/lab_pin.sym} 1260 520 0 1 {name=l99 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1260 580 0 1 {name=l100 sig_type=std_logic lab=f0}
C {devices/lab_pin.sym} 1240 550 0 0 {name=l101 sig_type=std_logic lab=vss}
T {125 kOhm units of the filter resistor type, fixed 6 of (6 + k)} 1370 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 660 0 0 {name=RS1 W=1 L=383.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l102 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1260 690 0 1 {name=l103 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 770 0 0 {name=RS2 W=1 L=383.7 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 1260 740 0 1 {name=l105 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1260 800 0 1 {name=l106 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1240 770 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 880 0 0 {name=RS4 W=1 L=383.7 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 1260 850 0 1 {name=l108 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1260 910 0 1 {name=l109 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 990 0 0 {name=MNF L=0.15 W=2 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 960 0 1 {name=l111 sig_type=std_logic lab=f0}
C {devices/lab_pin.sym} 1240 990 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1020 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 990 0 1 {name=l114 sig_type=std_logic lab=vss}
T {always on  same drop as the switched units} 1370 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1100 0 0 {name=MNS1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=l115 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l116 sig_type=std_logic lab=icp_scale0}
C {devices/lab_pin.sym} 1280 1130 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1100 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1210 0 0 {name=MNS2 L=0.15 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1180 0 1 {name=l119 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1240 1210 0 0 {name=l120 sig_type=std_logic lab=icp_scale1}
C {devices/lab_pin.sym} 1280 1240 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1210 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1320 0 0 {name=MNS4 L=0.15 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1290 0 1 {name=l123 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} 1240 1320 0 0 {name=l124 sig_type=std_logic lab=icp_scale2}
C {devices/lab_pin.sym} 1280 1350 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1320 0 1 {name=l126 sig_type=std_logic lab=vss}
T {replica amplifier} 1620 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MNR1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l127 sig_type=std_logic lab=nr1}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l128 sig_type=std_logic lab=repmid}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l129 sig_type=std_logic lab=trn}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 110 0 0 {name=MNR2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 80 0 1 {name=l131 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 1660 110 0 0 {name=l132 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1700 140 0 1 {name=l133 sig_type=std_logic lab=trn}
C {devices/lab_pin.sym} 1700 110 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 220 0 0 {name=MPR3 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l135 sig_type=std_logic lab=nr1}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l136 sig_type=std_logic lab=nr1}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 330 0 0 {name=MPR4 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 360 0 1 {name=l139 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 1660 330 0 0 {name=l140 sig_type=std_logic lab=nr1}
C {devices/lab_pin.sym} 1700 300 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 330 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 440 0 0 {name=MPR1 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l143 sig_type=std_logic lab=nr2}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l144 sig_type=std_logic lab=repmid}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l145 sig_type=std_logic lab=trp}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l146 sig_type=std_logic lab=trp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 550 0 0 {name=MPR2 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 580 0 1 {name=l147 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 1660 550 0 0 {name=l148 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l149 sig_type=std_logic lab=trp}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l150 sig_type=std_logic lab=trp}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=MNR3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l151 sig_type=std_logic lab=nr2}
C {devices/lab_pin.sym} 1660 660 0 0 {name=l152 sig_type=std_logic lab=nr2}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 770 0 0 {name=MNR4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 740 0 1 {name=l155 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 1660 770 0 0 {name=l156 sig_type=std_logic lab=nr2}
C {devices/lab_pin.sym} 1700 800 0 1 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 770 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 880 0 0 {name=CCR model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 850 0 1 {name=l159 sig_type=std_logic lab=repmid}
C {devices/lab_pin.sym} 1680 910 0 1 {name=l160 sig_type=std_logic lab=ibn}
T {Miller capacitor across the replica sink} 1790 870 0 0 0.2 0.2 {}
T {dump node buffer} 2040 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MND1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l161 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l162 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l163 sig_type=std_logic lab=tdn}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 110 0 0 {name=MND2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 80 0 1 {name=l165 sig_type=std_logic lab=vxd}
C {devices/lab_pin.sym} 2080 110 0 0 {name=l166 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 2120 140 0 1 {name=l167 sig_type=std_logic lab=tdn}
C {devices/lab_pin.sym} 2120 110 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 220 0 0 {name=MPD3 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l169 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l170 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 330 0 0 {name=MPD4 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 360 0 1 {name=l173 sig_type=std_logic lab=vxd}
C {devices/lab_pin.sym} 2080 330 0 0 {name=l174 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 440 0 0 {name=MPD1 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l177 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l178 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l179 sig_type=std_logic lab=tdp}
C {devices/lab_pin.sym} 2120 440 0 1 {name=l180 sig_type=std_logic lab=tdp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 550 0 0 {name=MPD2 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 580 0 1 {name=l181 sig_type=std_logic lab=vxd}
C {devices/lab_pin.sym} 2080 550 0 0 {name=l182 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l183 sig_type=std_logic lab=tdp}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l184 sig_type=std_logic lab=tdp}
C {sky130_fd_pr/nfet_01v8.sym} 2100 660 0 0 {name=MND3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l185 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 2080 660 0 0 {name=l186 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 660 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 770 0 0 {name=MND4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 740 0 1 {name=l189 sig_type=std_logic lab=vxd}
C {devices/lab_pin.sym} 2080 770 0 0 {name=l190 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 880 0 0 {name=MPDO L=0.3 W=96 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l193 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 2080 880 0 0 {name=l194 sig_type=std_logic lab=vxd}
C {devices/lab_pin.sym} 2120 850 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 880 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {class AB output  1.2 mA either way} 2210 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 990 0 0 {name=MNDO L=0.3 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 960 0 1 {name=l197 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 2080 990 0 0 {name=l198 sig_type=std_logic lab=vxd}
C {devices/lab_pin.sym} 2120 1020 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 990 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1100 0 0 {name=CCD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1070 0 1 {name=l201 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 2100 1130 0 1 {name=l202 sig_type=std_logic lab=vxd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1210 0 0 {name=MNCR L=10 W=10 nf=1 mult=24 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1180 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 1210 0 0 {name=l204 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 2120 1240 0 1 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1210 0 1 {name=l206 sig_type=std_logic lab=vss}
T {MOS capacitors  hold vrep through the pump pulses} 2210 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1320 0 0 {name=MPCR L=10 W=10 nf=1 mult=24 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1350 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 1320 0 0 {name=l208 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 2120 1290 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1320 0 1 {name=l210 sig_type=std_logic lab=vdd}
T {preset select} 2460 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MPI0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l211 sig_type=std_logic lab=s0b}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l212 sig_type=std_logic lab=preset_sel0}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 110 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 80 0 1 {name=l215 sig_type=std_logic lab=s0b}
C {devices/lab_pin.sym} 2500 110 0 0 {name=l216 sig_type=std_logic lab=preset_sel0}
C {devices/lab_pin.sym} 2540 140 0 1 {name=l217 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 110 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 220 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 250 0 1 {name=l219 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 2500 220 0 0 {name=l220 sig_type=std_logic lab=preset_sel1}
C {devices/lab_pin.sym} 2540 190 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 220 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 330 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 300 0 1 {name=l223 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 2500 330 0 0 {name=l224 sig_type=std_logic lab=preset_sel1}
C {devices/lab_pin.sym} 2540 360 0 1 {name=l225 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 330 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 440 0 0 {name=MNX1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 410 0 1 {name=l227 sig_type=std_logic lab=vsel}
C {devices/lab_pin.sym} 2500 440 0 0 {name=l228 sig_type=std_logic lab=preset_sel0}
C {devices/lab_pin.sym} 2540 470 0 1 {name=l229 sig_type=std_logic lab=t085}
C {devices/lab_pin.sym} 2540 440 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 550 0 0 {name=MNX2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 520 0 1 {name=l231 sig_type=std_logic lab=x95}
C {devices/lab_pin.sym} 2500 550 0 0 {name=l232 sig_type=std_logic lab=s0b}
C {devices/lab_pin.sym} 2540 580 0 1 {name=l233 sig_type=std_logic lab=t095}
C {devices/lab_pin.sym} 2540 550 0 1 {name=l234 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 660 0 0 {name=MNX3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 630 0 1 {name=l235 sig_type=std_logic lab=vsel}
C {devices/lab_pin.sym} 2500 660 0 0 {name=l236 sig_type=std_logic lab=preset_sel1}
C {devices/lab_pin.sym} 2540 690 0 1 {name=l237 sig_type=std_logic lab=x95}
C {devices/lab_pin.sym} 2540 660 0 1 {name=l238 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 770 0 0 {name=MNX4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 740 0 1 {name=l239 sig_type=std_logic lab=x75}
C {devices/lab_pin.sym} 2500 770 0 0 {name=l240 sig_type=std_logic lab=s0b}
C {devices/lab_pin.sym} 2540 800 0 1 {name=l241 sig_type=std_logic lab=t075}
C {devices/lab_pin.sym} 2540 770 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 880 0 0 {name=MNX5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 850 0 1 {name=l243 sig_type=std_logic lab=vsel}
C {devices/lab_pin.sym} 2500 880 0 0 {name=l244 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 2540 910 0 1 {name=l245 sig_type=std_logic lab=x75}
C {devices/lab_pin.sym} 2540 880 0 1 {name=l246 sig_type=std_logic lab=vss}
T {preset buffer} 2880 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 0 0 0 {name=MNM1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l247 sig_type=std_logic lab=nm1}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l248 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l249 sig_type=std_logic lab=tmn}
C {devices/lab_pin.sym} 2960 0 0 1 {name=l250 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2940 110 0 0 {name=MNM2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 80 0 1 {name=l251 sig_type=std_logic lab=vxm}
C {devices/lab_pin.sym} 2920 110 0 0 {name=l252 sig_type=std_logic lab=vsel}
C {devices/lab_pin.sym} 2960 140 0 1 {name=l253 sig_type=std_logic lab=tmn}
C {devices/lab_pin.sym} 2960 110 0 1 {name=l254 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 220 0 0 {name=MPM3 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 250 0 1 {name=l255 sig_type=std_logic lab=nm1}
C {devices/lab_pin.sym} 2920 220 0 0 {name=l256 sig_type=std_logic lab=nm1}
C {devices/lab_pin.sym} 2960 190 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2960 220 0 1 {name=l258 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 330 0 0 {name=MPM4 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 360 0 1 {name=l259 sig_type=std_logic lab=vxm}
C {devices/lab_pin.sym} 2920 330 0 0 {name=l260 sig_type=std_logic lab=nm1}
C {devices/lab_pin.sym} 2960 300 0 1 {name=l261 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2960 330 0 1 {name=l262 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 440 0 0 {name=MPM1 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 470 0 1 {name=l263 sig_type=std_logic lab=nm2}
C {devices/lab_pin.sym} 2920 440 0 0 {name=l264 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 2960 410 0 1 {name=l265 sig_type=std_logic lab=tmp}
C {devices/lab_pin.sym} 2960 440 0 1 {name=l266 sig_type=std_logic lab=tmp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 550 0 0 {name=MPM2 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 580 0 1 {name=l267 sig_type=std_logic lab=vxm}
C {devices/lab_pin.sym} 2920 550 0 0 {name=l268 sig_type=std_logic lab=vsel}
C {devices/lab_pin.sym} 2960 520 0 1 {name=l269 sig_type=std_logic lab=tmp}
C {devices/lab_pin.sym} 2960 550 0 1 {name=l270 sig_type=std_logic lab=tmp}
C {sky130_fd_pr/nfet_01v8.sym} 2940 660 0 0 {name=MNM3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 630 0 1 {name=l271 sig_type=std_logic lab=nm2}
C {devices/lab_pin.sym} 2920 660 0 0 {name=l272 sig_type=std_logic lab=nm2}
C {devices/lab_pin.sym} 2960 690 0 1 {name=l273 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2960 660 0 1 {name=l274 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2940 770 0 0 {name=MNM4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 740 0 1 {name=l275 sig_type=std_logic lab=vxm}
C {devices/lab_pin.sym} 2920 770 0 0 {name=l276 sig_type=std_logic lab=nm2}
C {devices/lab_pin.sym} 2960 800 0 1 {name=l277 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2960 770 0 1 {name=l278 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2940 880 0 0 {name=MPMO L=0.3 W=48 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 910 0 1 {name=l279 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 2920 880 0 0 {name=l280 sig_type=std_logic lab=vxm}
C {devices/lab_pin.sym} 2960 850 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2960 880 0 1 {name=l282 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2940 990 0 0 {name=MNMO L=0.3 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 960 0 1 {name=l283 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 2920 990 0 0 {name=l284 sig_type=std_logic lab=vxm}
C {devices/lab_pin.sym} 2960 1020 0 1 {name=l285 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2960 990 0 1 {name=l286 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 1100 0 0 {name=CCM model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2940 1070 0 1 {name=l287 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 2940 1130 0 1 {name=l288 sig_type=std_logic lab=vxm}
