v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refbuf.sch   reference buffer with matched fan-out} -400 -700 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -500 0 0 {name=p1 lab=ref}
C {devices/opin.sym} -250 -500 0 0 {name=p2 lab=out_p}
C {devices/opin.sym} -250 -470 0 0 {name=p3 lab=out_q}
C {devices/opin.sym} -250 -440 0 0 {name=p4 lab=out_r}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -410 0 0 {name=p6 lab=vss}
T {---- receiver ----} -60 -410 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l1 lab=refb}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l4 lab=ref}
T {W=2/4  drives three branches} 70 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l5 lab=refb}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l8 lab=ref}
T {---- branch p ----} 360 -410 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -340 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -310 0 1 {name=l9 lab=out_p}
C {devices/lab_pin.sym} 440 -370 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 440 -340 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 400 -340 0 0 {name=l12 lab=refb}
T {W=4/8  wide for mismatch, out_p and out_q identical} 490 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -240 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -270 0 1 {name=l13 lab=out_p}
C {devices/lab_pin.sym} 440 -210 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 440 -240 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l16 lab=refb}
T {---- branch q ----} 780 -410 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -340 0 0 {name=M5 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -310 0 1 {name=l17 lab=out_q}
C {devices/lab_pin.sym} 860 -370 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 860 -340 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 -340 0 0 {name=l20 lab=refb}
T {W=4/8  wide for mismatch, out_p and out_q identical} 910 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -240 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -270 0 1 {name=l21 lab=out_q}
C {devices/lab_pin.sym} 860 -210 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 860 -240 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 -240 0 0 {name=l24 lab=refb}
T {---- branch r ----} 1200 -410 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -340 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -310 0 1 {name=l25 lab=out_r}
C {devices/lab_pin.sym} 1280 -370 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1280 -340 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1240 -340 0 0 {name=l28 lab=refb}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -240 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -270 0 1 {name=l29 lab=out_r}
C {devices/lab_pin.sym} 1280 -210 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1280 -240 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1240 -240 0 0 {name=l32 lab=refb}
C {devices/capa.sym} 0 200 0 0 {name=C1 m=1 value=2f}
C {devices/lab_pin.sym} 0 170 0 0 {name=l33 lab=refb}
C {devices/lab_pin.sym} 0 230 0 0 {name=l34 lab=vss}
T {estimated wire load} 20 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 200 0 0 {name=C2 m=1 value=4f}
C {devices/lab_pin.sym} 420 170 0 0 {name=l35 lab=out_p}
C {devices/lab_pin.sym} 420 230 0 0 {name=l36 lab=vss}
T {estimated wire load} 440 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 200 0 0 {name=C3 m=1 value=4f}
C {devices/lab_pin.sym} 840 170 0 0 {name=l37 lab=out_q}
C {devices/lab_pin.sym} 840 230 0 0 {name=l38 lab=vss}
T {estimated wire load} 860 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 200 0 0 {name=C4 m=1 value=6f}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l39 lab=out_r}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l40 lab=vss}
T {estimated wire load} 1280 190 0 0 0.2 0.2 {}
