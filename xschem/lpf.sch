v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf.sch   loop filter with preset switch} -400 -500 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=cp}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vctrl}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=vmid}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=preset}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
T {filter} -60 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=2 L=8.62 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=c1top}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {1.6 kOhm  same type as the pump reference} 110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 0 110 0 0 {name=C1A model=cap_var_hvt W=112 L=112 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 80 0 1 {name=l4 sig_type=std_logic lab=c1top}
C {devices/lab_pin.sym} 0 140 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 130 0 0 {name=l6 sig_type=std_logic lab=vss}
T {100 pF accumulation varactor to vss} 110 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 0 220 0 0 {name=C1B model=cap_var_hvt W=112 L=112 VM=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 250 0 1 {name=l8 sig_type=std_logic lab=c1top}
C {devices/lab_pin.sym} -40 240 0 0 {name=l9 sig_type=std_logic lab=vss}
T {100 pF to vdd  flat over 0.45 to 1.25 V with C1A} 110 210 0 0 0.2 0.2 {}
T {VM stays 1 because the symbol passes VM as both vm and m, which squares it} 0 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 330 0 0 {name=C2 model=cap_mim_m3_1 W=20.8 L=20.8 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 300 0 1 {name=l10 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 0 360 0 1 {name=l11 sig_type=std_logic lab=vss}
T {3.6 pF at tt, 0.8 of 4.4  phase at the crossover for the pump step record (8.8); less bows the INL with pump ripple on cp} 110 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=R3 W=1 L=1.67 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 410 0 1 {name=l12 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 0 470 0 1 {name=l13 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -20 440 0 0 {name=l14 sig_type=std_logic lab=vss}
T {0.92 kOhm at tt, half the length of 1.46  third pole with the varactors, phase for the pump step record (8.8); shorter raises the spur at fast} 110 430 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 550 0 0 {name=CWCP m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 520 0 1 {name=l15 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 0 580 0 1 {name=l16 sig_type=std_logic lab=vss}
T {estimated wire load} 110 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 660 0 0 {name=CWVC m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 630 0 1 {name=l17 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 0 690 0 1 {name=l18 sig_type=std_logic lab=vss}
T {estimated wire load} 110 650 0 0 0.2 0.2 {}
T {preset switch} 360 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 30 0 1 {name=l19 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 400 0 0 0 {name=l20 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 110 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 80 0 1 {name=l23 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 400 110 0 0 {name=l24 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 440 140 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 110 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 220 0 0 {name=MNC L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 190 0 1 {name=l27 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 400 220 0 0 {name=l28 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 440 250 0 1 {name=l29 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 440 220 0 1 {name=l30 sig_type=std_logic lab=vss}
T {lvt switches  no dead band around 0.85 V, W=10 holds cp while C1 settles} 530 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 330 0 0 {name=MPC L=0.35 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 360 0 1 {name=l31 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 400 330 0 0 {name=l32 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 440 300 0 1 {name=l33 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 440 330 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 440 0 0 {name=MNT L=0.15 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 410 0 1 {name=l35 sig_type=std_logic lab=c1top}
C {devices/lab_pin.sym} 400 440 0 0 {name=l36 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 440 470 0 1 {name=l37 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 440 440 0 1 {name=l38 sig_type=std_logic lab=vss}
T {W=40  about 50 Ohm with MPT} 530 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 550 0 0 {name=MPT L=0.35 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 580 0 1 {name=l39 sig_type=std_logic lab=c1top}
C {devices/lab_pin.sym} 400 550 0 0 {name=l40 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 440 520 0 1 {name=l41 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 440 550 0 1 {name=l42 sig_type=std_logic lab=vdd}
