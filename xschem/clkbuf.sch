v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf.sch   clock driver for clk_out and div2} -400 -500 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -370 0 0 {name=p2 lab=out}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=div}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W=3/7.5  fanout of about 3 into the output stage} 50 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MP1 L=0.15 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MN2 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {W=8/26  drives the 200 fF clk_out load} 890 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MP2 L=0.15 W=26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W=1/2.5  sharp edges for the TSPC clock} 1730 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP3 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l21 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 0 240 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 210 0 1 {name=l25 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l26 sig_type=std_logic lab=vss}
T {estimated wire load} 50 285 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 240 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 210 0 1 {name=l27 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 270 0 1 {name=l28 sig_type=std_logic lab=vss}
T {estimated wire load} 470 285 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 240 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 210 0 1 {name=l29 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 840 270 0 1 {name=l30 sig_type=std_logic lab=vss}
T {estimated wire load} 890 285 0 0 0.2 0.2 {}
