v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pumpdrv.sch   switch-gate drivers of both pumps} -400 -500 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=upp}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=upbp}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=dnp}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=dnbp}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=upq}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=upbq}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=dnq}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=dnbq}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=gupp}
C {devices/opin.sym} -400 -220 0 0 {name=p10 lab=gupbp}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=gdnp}
C {devices/opin.sym} -400 -180 0 0 {name=p12 lab=gdnbp}
C {devices/opin.sym} -400 -160 0 0 {name=p13 lab=gupq}
C {devices/opin.sym} -400 -140 0 0 {name=p14 lab=gupbq}
C {devices/opin.sym} -400 -120 0 0 {name=p15 lab=gdnq}
C {devices/opin.sym} -400 -100 0 0 {name=p16 lab=gdnbq}
C {devices/iopin.sym} -400 -80 0 0 {name=p17 lab=vdd}
C {devices/iopin.sym} -400 -60 0 0 {name=p18 lab=vss}
T {pump P drivers} -60 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPUPPA L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=upp_inv}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=upp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W=12/6  about 20 fF at the input. W=6/3 is too slow for the W=18/48 stage and cuts each UP pulse by about 20 ps} 110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 110 0 0 {name=MNUPPA L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 80 0 1 {name=l5 sig_type=std_logic lab=upp_inv}
C {devices/lab_pin.sym} -20 110 0 0 {name=l6 sig_type=std_logic lab=upp}
C {devices/lab_pin.sym} 20 140 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 110 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPUPPB L=0.15 W=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 250 0 1 {name=l9 sig_type=std_logic lab=gupp}
C {devices/lab_pin.sym} -20 220 0 0 {name=l10 sig_type=std_logic lab=upp_inv}
C {devices/lab_pin.sym} 20 190 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 220 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {W=18/48  fast fall, slow rise, so the PMOS pair crosses low, sized for sixteen W=9 switch units and kept for W=6} 110 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 330 0 0 {name=MNUPPB L=0.15 W=48 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 300 0 1 {name=l13 sig_type=std_logic lab=gupp}
C {devices/lab_pin.sym} -20 330 0 0 {name=l14 sig_type=std_logic lab=upp_inv}
C {devices/lab_pin.sym} 20 360 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 330 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPUPBPA L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 510 0 1 {name=l17 sig_type=std_logic lab=upbp_inv}
C {devices/lab_pin.sym} -20 480 0 0 {name=l18 sig_type=std_logic lab=upbp}
C {devices/lab_pin.sym} 20 450 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 590 0 0 {name=MNUPBPA L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 560 0 1 {name=l21 sig_type=std_logic lab=upbp_inv}
C {devices/lab_pin.sym} -20 590 0 0 {name=l22 sig_type=std_logic lab=upbp}
C {devices/lab_pin.sym} 20 620 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 590 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPUPBPB L=0.15 W=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 730 0 1 {name=l25 sig_type=std_logic lab=gupbp}
C {devices/lab_pin.sym} -20 700 0 0 {name=l26 sig_type=std_logic lab=upbp_inv}
C {devices/lab_pin.sym} 20 670 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 700 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 810 0 0 {name=MNUPBPB L=0.15 W=48 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 780 0 1 {name=l29 sig_type=std_logic lab=gupbp}
C {devices/lab_pin.sym} -20 810 0 0 {name=l30 sig_type=std_logic lab=upbp_inv}
C {devices/lab_pin.sym} 20 840 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 810 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPDNPA L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 990 0 1 {name=l33 sig_type=std_logic lab=dnp_inv}
C {devices/lab_pin.sym} -20 960 0 0 {name=l34 sig_type=std_logic lab=dnp}
C {devices/lab_pin.sym} 20 930 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 960 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1070 0 0 {name=MNDNPA L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l37 sig_type=std_logic lab=dnp_inv}
C {devices/lab_pin.sym} -20 1070 0 0 {name=l38 sig_type=std_logic lab=dnp}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1180 0 0 {name=MPDNPB L=0.15 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l41 sig_type=std_logic lab=gdnp}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l42 sig_type=std_logic lab=dnp_inv}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {W=32/3  fast rise, slow fall, so the NMOS pair crosses high} 110 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1290 0 0 {name=MNDNPB L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l45 sig_type=std_logic lab=gdnp}
C {devices/lab_pin.sym} -20 1290 0 0 {name=l46 sig_type=std_logic lab=dnp_inv}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MPDNBPA L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l49 sig_type=std_logic lab=dnbp_inv}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l50 sig_type=std_logic lab=dnbp}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1550 0 0 {name=MNDNBPA L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l53 sig_type=std_logic lab=dnbp_inv}
C {devices/lab_pin.sym} -20 1550 0 0 {name=l54 sig_type=std_logic lab=dnbp}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1660 0 0 {name=MPDNBPB L=0.15 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l57 sig_type=std_logic lab=gdnbp}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l58 sig_type=std_logic lab=dnbp_inv}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1660 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1770 0 0 {name=MNDNBPB L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l61 sig_type=std_logic lab=gdnbp}
C {devices/lab_pin.sym} -20 1770 0 0 {name=l62 sig_type=std_logic lab=dnbp_inv}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l64 sig_type=std_logic lab=vss}
T {pump Q drivers} 360 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPUPQA L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 30 0 1 {name=l65 sig_type=std_logic lab=upq_inv}
C {devices/lab_pin.sym} 400 0 0 0 {name=l66 sig_type=std_logic lab=upq}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 110 0 0 {name=MNUPQA L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 80 0 1 {name=l69 sig_type=std_logic lab=upq_inv}
C {devices/lab_pin.sym} 400 110 0 0 {name=l70 sig_type=std_logic lab=upq}
C {devices/lab_pin.sym} 440 140 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 110 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=MPUPQB L=0.15 W=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 250 0 1 {name=l73 sig_type=std_logic lab=gupq}
C {devices/lab_pin.sym} 400 220 0 0 {name=l74 sig_type=std_logic lab=upq_inv}
C {devices/lab_pin.sym} 440 190 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 220 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 330 0 0 {name=MNUPQB L=0.15 W=48 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 300 0 1 {name=l77 sig_type=std_logic lab=gupq}
C {devices/lab_pin.sym} 400 330 0 0 {name=l78 sig_type=std_logic lab=upq_inv}
C {devices/lab_pin.sym} 440 360 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 330 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 480 0 0 {name=MPUPBQA L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 510 0 1 {name=l81 sig_type=std_logic lab=upbq_inv}
C {devices/lab_pin.sym} 400 480 0 0 {name=l82 sig_type=std_logic lab=upbq}
C {devices/lab_pin.sym} 440 450 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 480 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 590 0 0 {name=MNUPBQA L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 560 0 1 {name=l85 sig_type=std_logic lab=upbq_inv}
C {devices/lab_pin.sym} 400 590 0 0 {name=l86 sig_type=std_logic lab=upbq}
C {devices/lab_pin.sym} 440 620 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 590 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 700 0 0 {name=MPUPBQB L=0.15 W=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 730 0 1 {name=l89 sig_type=std_logic lab=gupbq}
C {devices/lab_pin.sym} 400 700 0 0 {name=l90 sig_type=std_logic lab=upbq_inv}
C {devices/lab_pin.sym} 440 670 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 700 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 810 0 0 {name=MNUPBQB L=0.15 W=48 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 780 0 1 {name=l93 sig_type=std_logic lab=gupbq}
C {devices/lab_pin.sym} 400 810 0 0 {name=l94 sig_type=std_logic lab=upbq_inv}
C {devices/lab_pin.sym} 440 840 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 810 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 960 0 0 {name=MPDNQA L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 990 0 1 {name=l97 sig_type=std_logic lab=dnq_inv}
C {devices/lab_pin.sym} 400 960 0 0 {name=l98 sig_type=std_logic lab=dnq}
C {devices/lab_pin.sym} 440 930 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 960 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 1070 0 0 {name=MNDNQA L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1040 0 1 {name=l101 sig_type=std_logic lab=dnq_inv}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l102 sig_type=std_logic lab=dnq}
C {devices/lab_pin.sym} 440 1100 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 1180 0 0 {name=MPDNQB L=0.15 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1210 0 1 {name=l105 sig_type=std_logic lab=gdnq}
C {devices/lab_pin.sym} 400 1180 0 0 {name=l106 sig_type=std_logic lab=dnq_inv}
C {devices/lab_pin.sym} 440 1150 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1180 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 1290 0 0 {name=MNDNQB L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1260 0 1 {name=l109 sig_type=std_logic lab=gdnq}
C {devices/lab_pin.sym} 400 1290 0 0 {name=l110 sig_type=std_logic lab=dnq_inv}
C {devices/lab_pin.sym} 440 1320 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1290 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 1440 0 0 {name=MPDNBQA L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1470 0 1 {name=l113 sig_type=std_logic lab=dnbq_inv}
C {devices/lab_pin.sym} 400 1440 0 0 {name=l114 sig_type=std_logic lab=dnbq}
C {devices/lab_pin.sym} 440 1410 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1440 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 1550 0 0 {name=MNDNBQA L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1520 0 1 {name=l117 sig_type=std_logic lab=dnbq_inv}
C {devices/lab_pin.sym} 400 1550 0 0 {name=l118 sig_type=std_logic lab=dnbq}
C {devices/lab_pin.sym} 440 1580 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1550 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 1660 0 0 {name=MPDNBQB L=0.15 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1690 0 1 {name=l121 sig_type=std_logic lab=gdnbq}
C {devices/lab_pin.sym} 400 1660 0 0 {name=l122 sig_type=std_logic lab=dnbq_inv}
C {devices/lab_pin.sym} 440 1630 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1660 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 1770 0 0 {name=MNDNBQB L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1740 0 1 {name=l125 sig_type=std_logic lab=gdnbq}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l126 sig_type=std_logic lab=dnbq_inv}
C {devices/lab_pin.sym} 440 1800 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1770 0 1 {name=l128 sig_type=std_logic lab=vss}
