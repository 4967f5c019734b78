v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos.sch   tank swing to rail-to-rail clock} -400 -500 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cp model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=inp}
T {W=L=6  72 fF coupling, about 3 fF on the tank} 50 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 420 0 0 0 {name=Rp W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l4 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 400 0 0 0 {name=l5 sig_type=std_logic lab=vss}
T {W=0.35 L=20  114 kOhm self-bias, high-pass far below 2 GHz} 470 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MN1p L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l6 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 820 0 0 0 {name=l7 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 860 30 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 1 {name=l9 sig_type=std_logic lab=vss}
T {W=1/2  self-biased gain stage} 890 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MP1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l10 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l11 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MN2p L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l14 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l15 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l18 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l19 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=Cn model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 1 {name=l22 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 0 270 0 1 {name=l23 sig_type=std_logic lab=inn}
C {sky130_fd_pr/res_xhigh_po.sym} 420 240 0 0 {name=Rn W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 210 0 1 {name=l24 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 420 270 0 1 {name=l25 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 400 240 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 240 0 0 {name=MN1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 210 0 1 {name=l27 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 820 240 0 0 {name=l28 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 860 270 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 240 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 240 0 0 {name=MP1n L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l31 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1240 240 0 0 {name=l32 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1280 210 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 240 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 240 0 0 {name=MN2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l35 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l36 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 240 0 0 {name=MP2n L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l39 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l40 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 240 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNLp L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 1 {name=l43 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} -20 480 0 0 {name=l44 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 20 510 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l46 sig_type=std_logic lab=vss}
T {W=0.42/0.84  weak cross-coupled pair keeps cp and cn complementary} 50 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 480 0 0 {name=MPLp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 510 0 1 {name=l47 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 400 480 0 0 {name=l48 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 440 450 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 480 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=MNLn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 450 0 1 {name=l51 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 820 480 0 0 {name=l52 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 860 510 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 480 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 480 0 0 {name=MPLn L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 510 0 1 {name=l55 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l56 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=MN3p L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l59 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l60 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 480 0 0 {name=MP3p L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l63 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l64 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MN3n L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 690 0 1 {name=l67 sig_type=std_logic lab=spare}
C {devices/lab_pin.sym} -20 720 0 0 {name=l68 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 20 750 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 720 0 1 {name=l70 sig_type=std_logic lab=vss}
T {dummy output stage matches the load on cp} 50 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 720 0 0 {name=MP3n L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 750 0 1 {name=l71 sig_type=std_logic lab=spare}
C {devices/lab_pin.sym} 400 720 0 0 {name=l72 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 440 690 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 720 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 840 720 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 690 0 1 {name=l75 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 840 750 0 1 {name=l76 sig_type=std_logic lab=vss}
T {estimated wire load} 890 765 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 720 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1260 690 0 1 {name=l77 sig_type=std_logic lab=spare}
C {devices/lab_pin.sym} 1260 750 0 1 {name=l78 sig_type=std_logic lab=vss}
T {estimated wire load} 1310 765 0 0 0.2 0.2 {}
