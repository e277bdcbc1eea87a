v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=pbias}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=xs}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=xr}
C {devices/opin.sym} -400 150 0 0 {name=p6 lab=d1}
C {devices/opin.sym} -400 180 0 0 {name=p7 lab=dr}
T {input pair} -60 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l8 lab=d1}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l9 lab=xs}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l11 lab=dr}
T {W=16 L=2: WL 32 um2 for 0.85 mV sigma, weak to moderate inversion} -60 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M2 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l12 lab=dr}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l13 lab=xr}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l15 lab=dr}
T {W=16 L=2: matches M1} 340 -155 0 0 0.2 0.2 {}
T {loads, three copies of the bias diode} -60 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=ML1[2:0] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l17 lab=d1}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l19 lab=pbias}
T {3 x W=2 L=8: 1.5 uA, WL 48 um2, gm 0.25 of M1} -60 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=ML2[2:0] L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l21 lab=dr}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l23 lab=pbias}
T {3 x W=2 L=8: matches ML1} 340 -455 0 0 0.2 0.2 {}
T {gain resistor} 740 -630 0 0 0.2 0.2 {}
T {The legs carry no m on their netlist line. ngspice lets m=1 on the kit's resistor replace the m=0.5 that splits its body capacitance between the ends, which doubles it.} 740 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -500 0 0 {name=R1 W=0.35 L=155 model=res_high_po spiceprefix=X mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 800 -530 0 1 {name=l24 lab=d1}
C {devices/lab_pin.sym} 800 -470 0 1 {name=l25 lab=leg1}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l26 lab=vss}
T {6 legs W=0.35 L=155: 0.93 MOhm, A1 20 at code 0} 740 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1050 -500 0 0 {name=R2 W=0.35 L=155 model=res_high_po spiceprefix=X mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 1050 -530 0 1 {name=l27 lab=leg1}
C {devices/lab_pin.sym} 1050 -470 0 1 {name=l28 lab=leg2}
C {devices/lab_pin.sym} 1030 -500 0 0 {name=l29 lab=vss}
T {leg of the gain resistor} 990 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -500 0 0 {name=R3 W=0.35 L=155 model=res_high_po spiceprefix=X mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 1300 -530 0 1 {name=l30 lab=leg2}
C {devices/lab_pin.sym} 1300 -470 0 1 {name=l31 lab=leg3}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l32 lab=vss}
T {leg of the gain resistor} 1240 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -200 0 0 {name=R4 W=0.35 L=155 model=res_high_po spiceprefix=X mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l33 lab=leg3}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l34 lab=leg4}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l35 lab=vss}
T {leg of the gain resistor} 740 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1050 -200 0 0 {name=R5 W=0.35 L=155 model=res_high_po spiceprefix=X mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 1050 -230 0 1 {name=l36 lab=leg4}
C {devices/lab_pin.sym} 1050 -170 0 1 {name=l37 lab=leg5}
C {devices/lab_pin.sym} 1030 -200 0 0 {name=l38 lab=vss}
T {leg of the gain resistor} 990 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -200 0 0 {name=R6 W=0.35 L=155 model=res_high_po spiceprefix=X mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l39 lab=leg5}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l40 lab=dr}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l41 lab=vss}
T {leg of the gain resistor} 1240 -155 0 0 0.2 0.2 {}
