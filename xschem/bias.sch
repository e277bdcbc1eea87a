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
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP1 L=4 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l2 lab=pgate}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l3 lab=pgate}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
T {W=2 L=4: strong inversion, 1:1 mirror, headroom at ss_cold; small gate on pgate for a fast start} 60 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP2 L=4 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l6 lab=ngate}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l7 lab=pgate}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 lab=vdd}
T {W=2 L=4: matches MP1} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1 L=2 W=10 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=ngate}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l11 lab=ngate}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 lab=vss}
T {W=10 L=2: one unit, weak inversion at 0.5 uA; small gate for a fast wake-up, at 8 % over the supply range against 6 % at L=4} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN2[7:0] L=2 W=10 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l13 lab=pgate}
C {devices/lab_pin.sym} 20 130 0 1 {name=l14 lab=nsource}
C {devices/lab_pin.sym} -20 100 0 0 {name=l15 lab=ngate}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 lab=vss}
T {K=8 units of MN1: n Ut ln 8 = 70 mV across R1} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 300 0 0 {name=R1 W=0.69 L=302 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=nsource}
C {devices/lab_pin.sym} 20 330 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 0 300 0 0 {name=l19 lab=vss}
T {W=0.69 L=302: 140 kOhm sets 0.5 uA a branch with the L=2 units} 80 280 0 0 0.2 0.2 {}
T {Reference copy} 700 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MN3 L=2 W=10 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l20 lab=pbias}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l22 lab=ngate}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l23 lab=vss}
T {W=10 L=2: unit copy of MN1, 0.5 uA into pbias} 760 -120 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MS2 L=0.5 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l52 lab=startup}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l53 lab=ngate}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l54 lab=kick}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l55 lab=vdd}
T {W=2 L=0.5: start-up device, twice the first width for ss_cold; an lvt device leaks into ngate at ff_hot} 2160 -320 0 0 0.2 0.2 {}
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
T {pbias drive, down} 3500 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -500 0 0 {name=MPY L=8 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -530 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 3520 -470 0 1 {name=l86 lab=wy}
C {devices/lab_pin.sym} 3480 -500 0 0 {name=l87 lab=pbias}
C {devices/lab_pin.sym} 3520 -500 0 1 {name=l88 lab=vdd}
T {W=2 L=8: copy of MP3, the consumers' current} 3560 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -300 0 0 {name=MNY L=2 W=9.4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -330 0 1 {name=l89 lab=wy}
C {devices/lab_pin.sym} 3520 -270 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 3480 -300 0 0 {name=l91 lab=ngate}
C {devices/lab_pin.sym} 3520 -300 0 1 {name=l92 lab=vss}
T {W=9.4 L=2: 0.94 of MN3, lower edge of the dead band} 3560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -100 0 0 {name=MPD L=1 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -130 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 3520 -70 0 1 {name=l94 lab=wy}
C {devices/lab_pin.sym} 3480 -100 0 0 {name=l95 lab=wy}
C {devices/lab_pin.sym} 3520 -100 0 1 {name=l96 lab=vdd}
T {W=1 L=1: takes the shortfall while pbias is high} 3560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 100 0 0 {name=MPM L=1 W=10 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 70 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 3520 130 0 1 {name=l98 lab=wk}
C {devices/lab_pin.sym} 3480 100 0 0 {name=l99 lab=wy}
C {devices/lab_pin.sym} 3520 100 0 1 {name=l100 lab=vdd}
T {W=10 L=1: gain 10} 3560 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 300 0 0 {name=MND L=1 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 270 0 1 {name=l101 lab=wk}
C {devices/lab_pin.sym} 3520 330 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 3480 300 0 0 {name=l103 lab=wk}
C {devices/lab_pin.sym} 3520 300 0 1 {name=l104 lab=vss}
T {W=1 L=1: mirror input} 3560 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 500 0 0 {name=MNK L=1 W=10 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 470 0 1 {name=l105 lab=pbias}
C {devices/lab_pin.sym} 3520 530 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 3480 500 0 0 {name=l107 lab=wk}
C {devices/lab_pin.sym} 3520 500 0 1 {name=l108 lab=vss}
T {W=10 L=1: gain 10, pulls pbias down up to tens of uA} 3560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 700 0 0 {name=MPWY L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 670 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 3520 730 0 1 {name=l110 lab=wy}
C {devices/lab_pin.sym} 3480 700 0 0 {name=l111 lab=en}
C {devices/lab_pin.sym} 3520 700 0 1 {name=l112 lab=vdd}
T {W=0.42 L=0.5: holds wy at vdd while disabled} 3560 680 0 0 0.2 0.2 {}
T {pbias drive, up} 4200 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -500 0 0 {name=MPU L=8 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -530 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 4220 -470 0 1 {name=l114 lab=wu}
C {devices/lab_pin.sym} 4180 -500 0 0 {name=l115 lab=pbias}
C {devices/lab_pin.sym} 4220 -500 0 1 {name=l116 lab=vdd}
T {W=2 L=8: copy of MP3} 4260 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -300 0 0 {name=MNU L=2 W=10.6 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -330 0 1 {name=l117 lab=wu}
C {devices/lab_pin.sym} 4220 -270 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 4180 -300 0 0 {name=l119 lab=ngate}
C {devices/lab_pin.sym} 4220 -300 0 1 {name=l120 lab=vss}
T {W=10.6 L=2: 1.06 of MN3, upper edge of the dead band} 4260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -100 0 0 {name=MNE L=1 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -130 0 1 {name=l121 lab=wu}
C {devices/lab_pin.sym} 4220 -70 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 4180 -100 0 0 {name=l123 lab=wu}
C {devices/lab_pin.sym} 4220 -100 0 1 {name=l124 lab=vss}
T {W=1 L=1: takes the excess while pbias is low} 4260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 100 0 0 {name=MNF L=1 W=5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 70 0 1 {name=l125 lab=wf}
C {devices/lab_pin.sym} 4220 130 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 4180 100 0 0 {name=l127 lab=wu}
C {devices/lab_pin.sym} 4220 100 0 1 {name=l128 lab=vss}
T {W=5 L=1: gain 5} 4260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 300 0 0 {name=MPG L=1 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 270 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 4220 330 0 1 {name=l130 lab=wf}
C {devices/lab_pin.sym} 4180 300 0 0 {name=l131 lab=wf}
C {devices/lab_pin.sym} 4220 300 0 1 {name=l132 lab=vdd}
T {W=1 L=1: mirror input} 4260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 500 0 0 {name=MPH L=1 W=6 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 470 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 4220 530 0 1 {name=l134 lab=pbias}
C {devices/lab_pin.sym} 4180 500 0 0 {name=l135 lab=wf}
C {devices/lab_pin.sym} 4220 500 0 1 {name=l136 lab=vdd}
T {W=6 L=1: gain 6, lifts pbias} 4260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 700 0 0 {name=MNWU L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 670 0 1 {name=l137 lab=wu}
C {devices/lab_pin.sym} 4220 730 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 4180 700 0 0 {name=l139 lab=disable}
C {devices/lab_pin.sym} 4220 700 0 1 {name=l140 lab=vss}
T {W=0.42 L=0.5: holds wu at vss while disabled} 4260 680 0 0 0.2 0.2 {}
T {Each half of the drive compares a copy of MP3 with a copy of MN3 and pushes pbias back only outside a band of -6 to +6 % of the reference current, so neither half conducts at the running point and they never fight. MP3 alone settles pbias, about 12 pF, with a time constant of about 3 us.} 3500 900 0 0 0.2 0.2 {}
