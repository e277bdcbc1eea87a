v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier current reference with start-up and enable} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=pbias}
T {Core} 0 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP1 L=8 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l2 lab=pgate}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l3 lab=pgate}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
T {W=4 L=8: strong inversion, 1:1 mirror, headroom at ss_cold} 60 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP2 L=8 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l6 lab=ngate}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l7 lab=pgate}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 lab=vdd}
T {W=4 L=8: matches MP1} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1 L=4 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=ngate}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l11 lab=ngate}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 lab=vss}
T {W=20 L=4: one unit, weak inversion at 0.5 uA, L against DIBL with vdd} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN2[7:0] L=4 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l13 lab=pgate}
C {devices/lab_pin.sym} 20 130 0 1 {name=l14 lab=nsource}
C {devices/lab_pin.sym} -20 100 0 0 {name=l15 lab=ngate}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 lab=vss}
T {K=8 units of MN1: n Ut ln 8 = 70 mV across R1} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 300 0 0 {name=R1 W=0.69 L=292 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=nsource}
C {devices/lab_pin.sym} 20 330 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 0 300 0 0 {name=l19 lab=vss}
T {W=0.69 L=292: 135 kOhm sets 0.5 uA a branch} 80 280 0 0 0.2 0.2 {}
T {Reference copy} 700 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MN3 L=4 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l20 lab=pbias}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l22 lab=ngate}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l23 lab=vss}
T {W=20 L=4: unit copy of MN1, 0.5 uA into pbias} 760 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MP3 L=8 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l25 lab=pbias}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l26 lab=pbias}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l27 lab=vdd}
T {W=2 L=8: same as every pbias consumer} 760 -520 0 0 0.2 0.2 {}
T {Enable} 1400 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l29 lab=disable}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l31 lab=vdd}
T {minimum inverter for disable} 1460 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l32 lab=disable}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l35 lab=vss}
T {minimum inverter for disable} 1460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MK1 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l36 lab=ngate}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l38 lab=disable}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l39 lab=vss}
T {W=0.42 L=0.5: holds ngate low when off, little leakage} 1460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MK2 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l41 lab=pgate}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l42 lab=en}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l43 lab=vdd}
T {W=0.42 L=0.5: holds pgate at vdd when off} 1460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MK3 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l45 lab=pbias}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l47 lab=vdd}
T {W=0.42 L=0.5: pbias to vdd turns every consumer off} 1460 280 0 0 0.2 0.2 {}
T {Start-up} 2100 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -500 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=l49 lab=startup}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l50 lab=disable}
C {devices/lab_pin.sym} 2120 -500 0 1 {name=l51 lab=vdd}
T {W=1 L=0.5: cuts the start-up path when off} 2160 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l52 lab=startup}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l53 lab=ngate}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l54 lab=kick}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l55 lab=vdd}
T {W=1 L=0.5: start-up device, sized for 3.5 us settling at ss_cold} 2160 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=MD2 L=8 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l57 lab=kick}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l58 lab=pgate}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l59 lab=vdd}
T {W=1 L=8: pulls kick up once MP1 conducts} 2160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MD1 L=4 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l60 lab=kick}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l61 lab=ngate}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l62 lab=pgate}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l63 lab=vss}
T {W=0.42 L=4: on only while pgate sits a threshold above ngate} 2160 80 0 0 0.2 0.2 {}
