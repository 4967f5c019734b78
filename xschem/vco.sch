v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco.sch   LC oscillator, bank and varactors} -200 -700 0 0 0.5 0.5 {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=tankp}
C {devices/iopin.sym} -200 -570 0 0 {name=p2 lab=tankn}
C {devices/ipin.sym} -200 -540 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -200 -510 0 0 {name=p4 lab=band0}
C {devices/ipin.sym} -200 -480 0 0 {name=p5 lab=band1}
C {devices/ipin.sym} -200 -450 0 0 {name=p6 lab=band2}
C {devices/ipin.sym} -200 -420 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -200 -390 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 -360 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 L=0.15 W=160 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=tankp}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=tankn}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vss}
T {W=160 nf=40 LVT  start-up margin about 1.4
at slow in band 0} -20 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 0 {name=M2 L=0.15 W=160 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l5 lab=tankn}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=tankp}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M3 L=1 W=8 nf=2 mult=56 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l12 lab=vss}
T {W=8 L=1 x56  5.6 mA tail, long L
for low flicker} -20 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M4 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l16 lab=vss}
T {W=8 L=1  one unit of the tail} 280 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -400 0 0 {name=C1 model=cap_mim_m3_1 W=22.65 L=22.65 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 700 -430 0 0 {name=l17 lab=tankp}
C {devices/lab_pin.sym} 700 -370 0 0 {name=l18 lab=tankn}
T {W=L=22.65 x2  2.2 pF across the tank sets the top band} 680 -350 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 -200 0 0 {name=C2 m=1 value=20f}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l19 lab=tankp}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l20 lab=vss}
T {estimated wire load} 680 -150 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -200 0 0 {name=C3 m=1 value=20f}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l21 lab=tankn}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l22 lab=vss}
T {estimated wire load} 880 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -400 0 0 {name=C10 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -430 0 0 {name=l23 lab=tankp}
C {devices/lab_pin.sym} 1100 -370 0 0 {name=l24 lab=bankp0}
T {W=L=11.6  binary steps of about 0.14 pF across the tank} 1080 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -400 0 0 {name=C11 model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -430 0 0 {name=l25 lab=tankn}
C {devices/lab_pin.sym} 1400 -370 0 0 {name=l26 lab=bankn0}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=M10 L=0.15 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l27 lab=bankp0}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l28 lab=bankg0}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l29 lab=bankn0}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l30 lab=vss}
T {W=32/64/128  on-resistance kept small against the coil at 125 C} 1080 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 -200 0 0 {name=R10 W=0.35 L=3.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -230 0 0 {name=l31 lab=bankp0}
C {devices/lab_pin.sym} 1400 -170 0 0 {name=l32 lab=band0}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l33 lab=vss}
T {W=0.35 L=3.5  20 kOhm, switch nodes to vdd when the bit is high} 1380 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 -200 0 0 {name=R11 W=0.35 L=3.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=l34 lab=bankn0}
C {devices/lab_pin.sym} 1600 -170 0 0 {name=l35 lab=band0}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l37 lab=bankg0}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l38 lab=band0}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l41 lab=bankg0}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l42 lab=band0}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -400 0 0 {name=C12 model=cap_mim_m3_1 W=11.6 L=11.6 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -430 0 0 {name=l45 lab=tankp}
C {devices/lab_pin.sym} 2200 -370 0 0 {name=l46 lab=bankp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -400 0 0 {name=C13 model=cap_mim_m3_1 W=11.6 L=11.6 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -430 0 0 {name=l47 lab=tankn}
C {devices/lab_pin.sym} 2500 -370 0 0 {name=l48 lab=bankn1}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=M13 L=0.15 W=64 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -230 0 0 {name=l49 lab=bankp1}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l50 lab=bankg1}
C {devices/lab_pin.sym} 2220 -170 0 0 {name=l51 lab=bankn1}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2500 -200 0 0 {name=R12 W=0.35 L=3.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -230 0 0 {name=l53 lab=bankp1}
C {devices/lab_pin.sym} 2500 -170 0 0 {name=l54 lab=band1}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2700 -200 0 0 {name=R13 W=0.35 L=3.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -230 0 0 {name=l56 lab=bankn1}
C {devices/lab_pin.sym} 2700 -170 0 0 {name=l57 lab=band1}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l59 lab=bankg1}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l60 lab=band1}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l63 lab=bankg1}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l64 lab=band1}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -400 0 0 {name=C14 model=cap_mim_m3_1 W=11.6 L=11.6 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -430 0 0 {name=l67 lab=tankp}
C {devices/lab_pin.sym} 3300 -370 0 0 {name=l68 lab=bankp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -400 0 0 {name=C15 model=cap_mim_m3_1 W=11.6 L=11.6 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -430 0 0 {name=l69 lab=tankn}
C {devices/lab_pin.sym} 3600 -370 0 0 {name=l70 lab=bankn2}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -200 0 0 {name=M16 L=0.15 W=128 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 -230 0 0 {name=l71 lab=bankp2}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l72 lab=bankg2}
C {devices/lab_pin.sym} 3320 -170 0 0 {name=l73 lab=bankn2}
C {devices/lab_pin.sym} 3320 -200 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 3600 -200 0 0 {name=R14 W=0.35 L=3.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 -230 0 0 {name=l75 lab=bankp2}
C {devices/lab_pin.sym} 3600 -170 0 0 {name=l76 lab=band2}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 3800 -200 0 0 {name=R15 W=0.35 L=3.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3800 -230 0 0 {name=l78 lab=bankn2}
C {devices/lab_pin.sym} 3800 -170 0 0 {name=l79 lab=band2}
C {devices/lab_pin.sym} 3780 -200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l81 lab=bankg2}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l82 lab=band2}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l85 lab=bankg2}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l86 lab=band2}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 300 0 0 {name=C20 model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l89 lab=tankp}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l90 lab=varp0}
T {W=L=25 x2  2.7 pF, about ten times the varactor it feeds} 1080 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=C21 model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l91 lab=tankn}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l92 lab=varn0}
C {sky130_fd_pr/cap_var_lvt.sym} 1100 500 0 0 {name=C22 model=cap_var_lvt W=5 L=0.18 VM=54 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=1 m=@VM"}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l93 lab=varp0}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l94 lab=vctrl}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l95 lab=vss}
T {W=5 L=0.18 x54  shortest L for Q} 1080 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1400 500 0 0 {name=C23 model=cap_var_lvt W=5 L=0.18 VM=54 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=1 m=@VM"}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l96 lab=varn0}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l97 lab=vctrl}
C {devices/lab_pin.sym} 1360 520 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1100 700 0 0 {name=R20 W=0.69 L=4.1 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l99 lab=varp0}
C {devices/lab_pin.sym} 1100 730 0 0 {name=l100 lab=level0}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l101 lab=vss}
T {W=0.69 L=4.1  12 kOhm, gate bias settles in about 40 ns} 1080 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 700 0 0 {name=R21 W=0.69 L=4.1 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l102 lab=varn0}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l103 lab=level0}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 300 0 0 {name=C24 model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l105 lab=tankp}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l106 lab=varp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 300 0 0 {name=C25 model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2500 270 0 0 {name=l107 lab=tankn}
C {devices/lab_pin.sym} 2500 330 0 0 {name=l108 lab=varn1}
C {sky130_fd_pr/cap_var_lvt.sym} 2200 500 0 0 {name=C26 model=cap_var_lvt W=5 L=0.18 VM=54 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=1 m=@VM"}
C {devices/lab_pin.sym} 2200 470 0 0 {name=l109 lab=varp1}
C {devices/lab_pin.sym} 2200 530 0 0 {name=l110 lab=vctrl}
C {devices/lab_pin.sym} 2160 520 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 2500 500 0 0 {name=C27 model=cap_var_lvt W=5 L=0.18 VM=54 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=1 m=@VM"}
C {devices/lab_pin.sym} 2500 470 0 0 {name=l112 lab=varn1}
C {devices/lab_pin.sym} 2500 530 0 0 {name=l113 lab=vctrl}
C {devices/lab_pin.sym} 2460 520 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2200 700 0 0 {name=R22 W=0.69 L=4.1 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 670 0 0 {name=l115 lab=varp1}
C {devices/lab_pin.sym} 2200 730 0 0 {name=l116 lab=level1}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2500 700 0 0 {name=R23 W=0.69 L=4.1 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 670 0 0 {name=l118 lab=varn1}
C {devices/lab_pin.sym} 2500 730 0 0 {name=l119 lab=level1}
C {devices/lab_pin.sym} 2480 700 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 300 0 0 {name=C28 model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 3300 270 0 0 {name=l121 lab=tankp}
C {devices/lab_pin.sym} 3300 330 0 0 {name=l122 lab=varp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 300 0 0 {name=C29 model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 3600 270 0 0 {name=l123 lab=tankn}
C {devices/lab_pin.sym} 3600 330 0 0 {name=l124 lab=varn2}
C {sky130_fd_pr/cap_var_lvt.sym} 3300 500 0 0 {name=C30 model=cap_var_lvt W=5 L=0.18 VM=54 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=1 m=@VM"}
C {devices/lab_pin.sym} 3300 470 0 0 {name=l125 lab=varp2}
C {devices/lab_pin.sym} 3300 530 0 0 {name=l126 lab=vctrl}
C {devices/lab_pin.sym} 3260 520 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 3600 500 0 0 {name=C31 model=cap_var_lvt W=5 L=0.18 VM=54 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=1 m=@VM"}
C {devices/lab_pin.sym} 3600 470 0 0 {name=l128 lab=varn2}
C {devices/lab_pin.sym} 3600 530 0 0 {name=l129 lab=vctrl}
C {devices/lab_pin.sym} 3560 520 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 3300 700 0 0 {name=R24 W=0.69 L=4.1 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 670 0 0 {name=l131 lab=varp2}
C {devices/lab_pin.sym} 3300 730 0 0 {name=l132 lab=level2}
C {devices/lab_pin.sym} 3280 700 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 3600 700 0 0 {name=R25 W=0.69 L=4.1 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 670 0 0 {name=l134 lab=varn2}
C {devices/lab_pin.sym} 3600 730 0 0 {name=l135 lab=level2}
C {devices/lab_pin.sym} 3580 700 0 0 {name=l136 lab=vss}
T {Ladder of 10, 11.7, 11.7 and 26.7 kOhm. Levels near 1.5, 1.15
and 0.8 V stagger the three varactor groups across the window.} -220 400 0 0 0.2 0.2 {}
T {The varactors pass VM=1 and m=VM in their own instance format,
because the stock format scales the model by VM twice.} 1080 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} -200 300 0 0 {name=R30 W=0.69 L=3.45 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 270 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} -200 330 0 0 {name=l138 lab=level2}
C {devices/lab_pin.sym} -220 300 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 50 300 0 0 {name=R31 W=0.69 L=4.03 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 50 270 0 0 {name=l140 lab=level2}
C {devices/lab_pin.sym} 50 330 0 0 {name=l141 lab=level1}
C {devices/lab_pin.sym} 30 300 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 300 300 0 0 {name=R32 W=0.69 L=4.03 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l143 lab=level1}
C {devices/lab_pin.sym} 300 330 0 0 {name=l144 lab=level0}
C {devices/lab_pin.sym} 280 300 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 550 300 0 0 {name=R33 W=0.69 L=9.2 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 550 270 0 0 {name=l146 lab=level0}
C {devices/lab_pin.sym} 550 330 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 530 300 0 0 {name=l148 lab=vss}
