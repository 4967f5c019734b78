v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd.sch   tristate phase detector, two static flops} -400 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=arm}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=up}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=upb}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=dn}
C {devices/opin.sym} -400 -120 0 0 {name=p7 lab=dnb}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -60 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=up_master}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=up_ma}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=up_ma}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=up_master_b}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=up_master}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=reset}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=reset}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=up_mp}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M5 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=up_mp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=ref}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 lab=up_master}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M6 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=up_mp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=up_master_b}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=up_master}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=up_master}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l27 lab=up_master_b}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l29 lab=up_master_b}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=up_master}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l33 lab=up_state_b}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l34 lab=ref}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l35 lab=up_sa}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l36 lab=vss}
T {W=2  three-high stack sets the edge delay} 2060 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 0 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 -30 0 1 {name=l37 lab=up_sa}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l38 lab=up_master}
C {devices/lab_pin.sym} 2360 30 0 1 {name=l39 lab=up_sr}
C {devices/lab_pin.sym} 2360 0 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l41 lab=up_state_b}
C {devices/lab_pin.sym} -20 160 0 0 {name=l42 lab=up_state}
C {devices/lab_pin.sym} 20 190 0 1 {name=l43 lab=up_sr}
C {devices/lab_pin.sym} 20 160 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 160 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 130 0 1 {name=l45 lab=up_sr}
C {devices/lab_pin.sym} 240 160 0 0 {name=l46 lab=reset_b}
C {devices/lab_pin.sym} 280 190 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 280 160 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 160 0 0 {name=M13 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 130 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 500 160 0 0 {name=l50 lab=reset_b}
C {devices/lab_pin.sym} 540 190 0 1 {name=l51 lab=up_state_b}
C {devices/lab_pin.sym} 540 160 0 1 {name=l52 lab=vdd}
T {W=3  reset pull-up, sets the minimum pulse} 500 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 160 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 130 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 760 160 0 0 {name=l54 lab=ref}
C {devices/lab_pin.sym} 800 190 0 1 {name=l55 lab=up_sp}
C {devices/lab_pin.sym} 800 160 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 160 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l58 lab=up_master}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l59 lab=up_sp}
C {devices/lab_pin.sym} 1060 160 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 160 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l61 lab=up_sp}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l62 lab=up_state}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l63 lab=up_state_b}
C {devices/lab_pin.sym} 1320 160 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 160 0 0 {name=M17 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 130 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1540 160 0 0 {name=l66 lab=up_state_b}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l67 lab=up_state}
C {devices/lab_pin.sym} 1580 160 0 1 {name=l68 lab=vdd}
T {W=1.5/3  drives the complement output} 1540 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 160 0 0 {name=M18 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 130 0 1 {name=l69 lab=up_state}
C {devices/lab_pin.sym} 1800 160 0 0 {name=l70 lab=up_state_b}
C {devices/lab_pin.sym} 1840 190 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1840 160 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 160 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 130 0 1 {name=l73 lab=dn_master}
C {devices/lab_pin.sym} 2060 160 0 0 {name=l74 lab=fb}
C {devices/lab_pin.sym} 2100 190 0 1 {name=l75 lab=dn_ma}
C {devices/lab_pin.sym} 2100 160 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 160 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 130 0 1 {name=l77 lab=dn_ma}
C {devices/lab_pin.sym} 2320 160 0 0 {name=l78 lab=dn_master_b}
C {devices/lab_pin.sym} 2360 190 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2360 160 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 290 0 1 {name=l81 lab=dn_master}
C {devices/lab_pin.sym} -20 320 0 0 {name=l82 lab=reset}
C {devices/lab_pin.sym} 20 350 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 320 0 0 {name=M22 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 290 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 240 320 0 0 {name=l86 lab=reset}
C {devices/lab_pin.sym} 280 350 0 1 {name=l87 lab=dn_mp}
C {devices/lab_pin.sym} 280 320 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 320 0 0 {name=M23 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 290 0 1 {name=l89 lab=dn_mp}
C {devices/lab_pin.sym} 500 320 0 0 {name=l90 lab=fb}
C {devices/lab_pin.sym} 540 350 0 1 {name=l91 lab=dn_master}
C {devices/lab_pin.sym} 540 320 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 320 0 0 {name=M24 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 290 0 1 {name=l93 lab=dn_mp}
C {devices/lab_pin.sym} 760 320 0 0 {name=l94 lab=dn_master_b}
C {devices/lab_pin.sym} 800 350 0 1 {name=l95 lab=dn_master}
C {devices/lab_pin.sym} 800 320 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l98 lab=dn_master}
C {devices/lab_pin.sym} 1060 350 0 1 {name=l99 lab=dn_master_b}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 320 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l101 lab=dn_master_b}
C {devices/lab_pin.sym} 1280 320 0 0 {name=l102 lab=dn_master}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 320 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l105 lab=dn_state_b}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l106 lab=fb}
C {devices/lab_pin.sym} 1580 350 0 1 {name=l107 lab=dn_sa}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l108 lab=vss}
T {W=2  three-high stack sets the edge delay} 1540 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 320 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 290 0 1 {name=l109 lab=dn_sa}
C {devices/lab_pin.sym} 1800 320 0 0 {name=l110 lab=dn_master}
C {devices/lab_pin.sym} 1840 350 0 1 {name=l111 lab=dn_sr}
C {devices/lab_pin.sym} 1840 320 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 320 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 290 0 1 {name=l113 lab=dn_state_b}
C {devices/lab_pin.sym} 2060 320 0 0 {name=l114 lab=dn_state}
C {devices/lab_pin.sym} 2100 350 0 1 {name=l115 lab=dn_sr}
C {devices/lab_pin.sym} 2100 320 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 320 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 290 0 1 {name=l117 lab=dn_sr}
C {devices/lab_pin.sym} 2320 320 0 0 {name=l118 lab=reset_b}
C {devices/lab_pin.sym} 2360 350 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2360 320 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M31 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} -20 480 0 0 {name=l122 lab=reset_b}
C {devices/lab_pin.sym} 20 510 0 1 {name=l123 lab=dn_state_b}
C {devices/lab_pin.sym} 20 480 0 1 {name=l124 lab=vdd}
T {W=3  reset pull-up, sets the minimum pulse} -20 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 480 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 450 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 240 480 0 0 {name=l126 lab=fb}
C {devices/lab_pin.sym} 280 510 0 1 {name=l127 lab=dn_sp}
C {devices/lab_pin.sym} 280 480 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 450 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 500 480 0 0 {name=l130 lab=dn_master}
C {devices/lab_pin.sym} 540 510 0 1 {name=l131 lab=dn_sp}
C {devices/lab_pin.sym} 540 480 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 480 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 450 0 1 {name=l133 lab=dn_sp}
C {devices/lab_pin.sym} 760 480 0 0 {name=l134 lab=dn_state}
C {devices/lab_pin.sym} 800 510 0 1 {name=l135 lab=dn_state_b}
C {devices/lab_pin.sym} 800 480 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 480 0 0 {name=M35 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l138 lab=dn_state_b}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l139 lab=dn_state}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l140 lab=vdd}
T {W=1.5/3  drives the complement output} 1020 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=M36 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l141 lab=dn_state}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l142 lab=dn_state_b}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 480 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 450 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1540 480 0 0 {name=l146 lab=arm}
C {devices/lab_pin.sym} 1580 510 0 1 {name=l147 lab=arm_b}
C {devices/lab_pin.sym} 1580 480 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 480 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 450 0 1 {name=l149 lab=arm_b}
C {devices/lab_pin.sym} 1800 480 0 0 {name=l150 lab=arm}
C {devices/lab_pin.sym} 1840 510 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1840 480 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 480 0 0 {name=M39 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 450 0 1 {name=l153 lab=reset_b}
C {devices/lab_pin.sym} 2060 480 0 0 {name=l154 lab=up_state}
C {devices/lab_pin.sym} 2100 510 0 1 {name=l155 lab=reset_n}
C {devices/lab_pin.sym} 2100 480 0 1 {name=l156 lab=vss}
T {W=1.5  fast reset, sets the minimum pulse} 2060 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 480 0 0 {name=M40 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 450 0 1 {name=l157 lab=reset_n}
C {devices/lab_pin.sym} 2320 480 0 0 {name=l158 lab=dn_state}
C {devices/lab_pin.sym} 2360 510 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2360 480 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 610 0 1 {name=l161 lab=reset_b}
C {devices/lab_pin.sym} -20 640 0 0 {name=l162 lab=arm_b}
C {devices/lab_pin.sym} 20 670 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 640 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 640 0 0 {name=M42 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 610 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 240 640 0 0 {name=l166 lab=arm_b}
C {devices/lab_pin.sym} 280 670 0 1 {name=l167 lab=reset_p}
C {devices/lab_pin.sym} 280 640 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 640 0 0 {name=M43 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 610 0 1 {name=l169 lab=reset_p}
C {devices/lab_pin.sym} 500 640 0 0 {name=l170 lab=up_state}
C {devices/lab_pin.sym} 540 670 0 1 {name=l171 lab=reset_b}
C {devices/lab_pin.sym} 540 640 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 640 0 0 {name=M44 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 610 0 1 {name=l173 lab=reset_p}
C {devices/lab_pin.sym} 760 640 0 0 {name=l174 lab=dn_state}
C {devices/lab_pin.sym} 800 670 0 1 {name=l175 lab=reset_b}
C {devices/lab_pin.sym} 800 640 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 640 0 0 {name=M45 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l178 lab=reset_b}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l179 lab=reset}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 640 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 610 0 1 {name=l181 lab=reset}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l182 lab=reset_b}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1320 640 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 640 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l185 lab=up_pass}
C {devices/lab_pin.sym} 1540 640 0 0 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l187 lab=up_state_b}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l188 lab=vss}
T {pass gate equals one inverter delay} 1540 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 640 0 0 {name=M48 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 610 0 1 {name=l189 lab=up_state_b}
C {devices/lab_pin.sym} 1800 640 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 1840 670 0 1 {name=l191 lab=up_pass}
C {devices/lab_pin.sym} 1840 640 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 640 0 0 {name=M49 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 610 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 2060 640 0 0 {name=l194 lab=up_pass}
C {devices/lab_pin.sym} 2100 670 0 1 {name=l195 lab=up}
C {devices/lab_pin.sym} 2100 640 0 1 {name=l196 lab=vdd}
T {W=1.5/3  drives one pump switch pair} 2060 685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 640 0 0 {name=M50 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 610 0 1 {name=l197 lab=up}
C {devices/lab_pin.sym} 2320 640 0 0 {name=l198 lab=up_pass}
C {devices/lab_pin.sym} 2360 670 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 2360 640 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M51 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l202 lab=up_state}
C {devices/lab_pin.sym} 20 830 0 1 {name=l203 lab=upb}
C {devices/lab_pin.sym} 20 800 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=M52 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 770 0 1 {name=l205 lab=upb}
C {devices/lab_pin.sym} 240 800 0 0 {name=l206 lab=up_state}
C {devices/lab_pin.sym} 280 830 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 280 800 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=M53 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 770 0 1 {name=l209 lab=dn_pass}
C {devices/lab_pin.sym} 500 800 0 0 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 540 830 0 1 {name=l211 lab=dn_state_b}
C {devices/lab_pin.sym} 540 800 0 1 {name=l212 lab=vss}
T {pass gate equals one inverter delay} 500 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=M54 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 770 0 1 {name=l213 lab=dn_state_b}
C {devices/lab_pin.sym} 760 800 0 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 800 830 0 1 {name=l215 lab=dn_pass}
C {devices/lab_pin.sym} 800 800 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=M55 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l218 lab=dn_pass}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l219 lab=dn}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l220 lab=vdd}
T {W=1.5/3  drives one pump switch pair} 1020 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=M56 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l221 lab=dn}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l222 lab=dn_pass}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 800 0 0 {name=M57 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l226 lab=dn_state}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l227 lab=dnb}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 800 0 0 {name=M58 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 770 0 1 {name=l229 lab=dnb}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l230 lab=dn_state}
C {devices/lab_pin.sym} 1840 830 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1840 800 0 1 {name=l232 lab=vss}
C {devices/capa.sym} 0 1060 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l233 lab=up_state_b}
C {devices/lab_pin.sym} 0 1090 0 1 {name=l234 lab=vss}
T {estimated wire load} 20 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 1060 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 1030 0 1 {name=l235 lab=dn_state_b}
C {devices/lab_pin.sym} 260 1090 0 1 {name=l236 lab=vss}
T {estimated wire load} 280 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 1060 0 0 {name=C3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l237 lab=up_state}
C {devices/lab_pin.sym} 520 1090 0 1 {name=l238 lab=vss}
T {estimated wire load} 540 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 1060 0 0 {name=C4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 780 1030 0 1 {name=l239 lab=dn_state}
C {devices/lab_pin.sym} 780 1090 0 1 {name=l240 lab=vss}
T {estimated wire load} 800 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1060 0 0 {name=C5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 1030 0 1 {name=l241 lab=reset}
C {devices/lab_pin.sym} 1040 1090 0 1 {name=l242 lab=vss}
T {estimated wire load} 1060 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1060 0 0 {name=C6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=l243 lab=reset_b}
C {devices/lab_pin.sym} 1300 1090 0 1 {name=l244 lab=vss}
T {estimated wire load} 1320 1100 0 0 0.2 0.2 {}
