v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkdiv4.sch   divide-by-4 clock for the logic} -400 -500 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -370 0 0 {name=p2 lab=out}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=phase}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNk L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPk L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNc L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MPc L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l13 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MNAa L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=Am}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Johnson counter, first bit} 1730 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPAa L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l21 sig_type=std_logic lab=Am}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l23 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNAb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 210 0 1 {name=l25 sig_type=std_logic lab=Amb}
C {devices/lab_pin.sym} -20 240 0 0 {name=l26 sig_type=std_logic lab=Am}
C {devices/lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 240 0 0 {name=MPAb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 270 0 1 {name=l29 sig_type=std_logic lab=Amb}
C {devices/lab_pin.sym} 400 240 0 0 {name=l30 sig_type=std_logic lab=Am}
C {devices/lab_pin.sym} 440 210 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 240 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 240 0 0 {name=MNAc L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 210 0 1 {name=l33 sig_type=std_logic lab=Amf}
C {devices/lab_pin.sym} 820 240 0 0 {name=l34 sig_type=std_logic lab=Amb}
C {devices/lab_pin.sym} 860 270 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 240 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 240 0 0 {name=MPAc L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l37 sig_type=std_logic lab=Amf}
C {devices/lab_pin.sym} 1240 240 0 0 {name=l38 sig_type=std_logic lab=Amb}
C {devices/lab_pin.sym} 1280 210 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 240 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 240 0 0 {name=MNAd L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l41 sig_type=std_logic lab=Am}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l43 sig_type=std_logic lab=Amf}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 240 0 0 {name=MPAd L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l45 sig_type=std_logic lab=Am}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l46 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l47 sig_type=std_logic lab=Amf}
C {devices/lab_pin.sym} 2120 240 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNAe L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 1 {name=l49 sig_type=std_logic lab=As}
C {devices/lab_pin.sym} -20 480 0 0 {name=l50 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 510 0 1 {name=l51 sig_type=std_logic lab=Amb}
C {devices/lab_pin.sym} 20 480 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 480 0 0 {name=MPAe L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 510 0 1 {name=l53 sig_type=std_logic lab=As}
C {devices/lab_pin.sym} 400 480 0 0 {name=l54 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 440 450 0 1 {name=l55 sig_type=std_logic lab=Amb}
C {devices/lab_pin.sym} 440 480 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=MNAf L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 450 0 1 {name=l57 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 480 0 0 {name=l58 sig_type=std_logic lab=As}
C {devices/lab_pin.sym} 860 510 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 480 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 480 0 0 {name=MPAf L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 510 0 1 {name=l61 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l62 sig_type=std_logic lab=As}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=MNAg L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l65 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l66 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 480 0 0 {name=MPAg L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l69 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l70 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MNAh L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 690 0 1 {name=l73 sig_type=std_logic lab=As}
C {devices/lab_pin.sym} -20 720 0 0 {name=l74 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 750 0 1 {name=l75 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 20 720 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 720 0 0 {name=MPAh L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 750 0 1 {name=l77 sig_type=std_logic lab=As}
C {devices/lab_pin.sym} 400 720 0 0 {name=l78 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 440 690 0 1 {name=l79 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 440 720 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 720 0 0 {name=MNBa L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 690 0 1 {name=l81 sig_type=std_logic lab=Bm}
C {devices/lab_pin.sym} 820 720 0 0 {name=l82 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 860 750 0 1 {name=l83 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 860 720 0 1 {name=l84 sig_type=std_logic lab=vss}
T {Johnson counter, second bit} 890 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 720 0 0 {name=MPBa L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l85 sig_type=std_logic lab=Bm}
C {devices/lab_pin.sym} 1240 720 0 0 {name=l86 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l87 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 720 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 720 0 0 {name=MNBb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l89 sig_type=std_logic lab=Bmb}
C {devices/lab_pin.sym} 1660 720 0 0 {name=l90 sig_type=std_logic lab=Bm}
C {devices/lab_pin.sym} 1700 750 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 720 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 720 0 0 {name=MPBb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l93 sig_type=std_logic lab=Bmb}
C {devices/lab_pin.sym} 2080 720 0 0 {name=l94 sig_type=std_logic lab=Bm}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNBc L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 930 0 1 {name=l97 sig_type=std_logic lab=Bmf}
C {devices/lab_pin.sym} -20 960 0 0 {name=l98 sig_type=std_logic lab=Bmb}
C {devices/lab_pin.sym} 20 990 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 960 0 0 {name=MPBc L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 990 0 1 {name=l101 sig_type=std_logic lab=Bmf}
C {devices/lab_pin.sym} 400 960 0 0 {name=l102 sig_type=std_logic lab=Bmb}
C {devices/lab_pin.sym} 440 930 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 960 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 960 0 0 {name=MNBd L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 930 0 1 {name=l105 sig_type=std_logic lab=Bm}
C {devices/lab_pin.sym} 820 960 0 0 {name=l106 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 860 990 0 1 {name=l107 sig_type=std_logic lab=Bmf}
C {devices/lab_pin.sym} 860 960 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 960 0 0 {name=MPBd L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 990 0 1 {name=l109 sig_type=std_logic lab=Bm}
C {devices/lab_pin.sym} 1240 960 0 0 {name=l110 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l111 sig_type=std_logic lab=Bmf}
C {devices/lab_pin.sym} 1280 960 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 960 0 0 {name=MNBe L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 930 0 1 {name=l113 sig_type=std_logic lab=Bs}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l114 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1700 990 0 1 {name=l115 sig_type=std_logic lab=Bmb}
C {devices/lab_pin.sym} 1700 960 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 960 0 0 {name=MPBe L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 990 0 1 {name=l117 sig_type=std_logic lab=Bs}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l118 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l119 sig_type=std_logic lab=Bmb}
C {devices/lab_pin.sym} 2120 960 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNBf L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l121 sig_type=std_logic lab=phase}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l122 sig_type=std_logic lab=Bs}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 1200 0 0 {name=MPBf L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1230 0 1 {name=l125 sig_type=std_logic lab=phase}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l126 sig_type=std_logic lab=Bs}
C {devices/lab_pin.sym} 440 1170 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=MNBg L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l129 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l130 sig_type=std_logic lab=phase}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1200 0 0 {name=MPBg L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l133 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l134 sig_type=std_logic lab=phase}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1200 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1200 0 0 {name=MNBh L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l137 sig_type=std_logic lab=Bs}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l138 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l139 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=MPBh L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l141 sig_type=std_logic lab=Bs}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l142 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l143 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 0 1440 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1410 0 1 {name=l145 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l146 sig_type=std_logic lab=vss}
T {estimated wire load} 50 1485 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 1440 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 1410 0 1 {name=l147 sig_type=std_logic lab=phase}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l148 sig_type=std_logic lab=vss}
T {estimated wire load} 470 1485 0 0 0.2 0.2 {}
