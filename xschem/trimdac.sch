v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 60 0 0 {name=p3 lab=pbias}
C {devices/ipin.sym} -500 90 0 0 {name=p4 lab=trim[4:0]}
C {devices/ipin.sym} -500 120 0 0 {name=p5 lab=park}
C {devices/opin.sym} -500 150 0 0 {name=p6 lab=d1}
C {devices/opin.sym} -500 180 0 0 {name=p7 lab=dr}
T {unit sources, two W=0.42 L=18 in series each} -60 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MU4A[15:0] L=18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l9 lab=mid4[15:0]}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l11 lab=pbias}
T {W=0.42 L=18: with MU4B about 46 nA from pbias, 3 % of a load} -60 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MU4B[15:0] L=18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l12 lab=mid4[15:0]}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l13 lab=src4}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l15 lab=pbias}
T {series half: the kit's pfet bins stop at L=20} -60 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 -800 0 0 {name=MU3A[7:0] L=18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -830 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 370 -770 0 1 {name=l17 lab=mid3[7:0]}
C {devices/lab_pin.sym} 370 -800 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 330 -800 0 0 {name=l19 lab=pbias}
T {unit size, 8 for bit 3} 290 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 -600 0 0 {name=MU3B[7:0] L=18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -630 0 1 {name=l20 lab=mid3[7:0]}
C {devices/lab_pin.sym} 370 -570 0 1 {name=l21 lab=src3}
C {devices/lab_pin.sym} 370 -600 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 330 -600 0 0 {name=l23 lab=pbias}
T {unit size, 8 for bit 3} 290 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -800 0 0 {name=MU2A[3:0] L=18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -830 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 720 -770 0 1 {name=l25 lab=mid2[3:0]}
C {devices/lab_pin.sym} 720 -800 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l27 lab=pbias}
T {unit size, 4 for bit 2} 640 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=MU2B[3:0] L=18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l28 lab=mid2[3:0]}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l29 lab=src2}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l31 lab=pbias}
T {unit size, 4 for bit 2} 640 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -800 0 0 {name=MU1A[1:0] L=18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -830 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1070 -770 0 1 {name=l33 lab=mid1[1:0]}
C {devices/lab_pin.sym} 1070 -800 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1030 -800 0 0 {name=l35 lab=pbias}
T {unit size, 2 for bit 1} 990 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -600 0 0 {name=MU1B[1:0] L=18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -630 0 1 {name=l36 lab=mid1[1:0]}
C {devices/lab_pin.sym} 1070 -570 0 1 {name=l37 lab=src1}
C {devices/lab_pin.sym} 1070 -600 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1030 -600 0 0 {name=l39 lab=pbias}
T {unit size, 2 for bit 1} 990 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -800 0 0 {name=MU0A L=18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -830 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1420 -770 0 1 {name=l41 lab=mid0}
C {devices/lab_pin.sym} 1420 -800 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l43 lab=pbias}
T {unit size, 1 for bit 0} 1340 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MU0B L=18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l44 lab=mid0}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l45 lab=src0}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l47 lab=pbias}
T {unit size, 1 for bit 0} 1340 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -800 0 0 {name=MUFA[12:0] L=18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -830 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1770 -770 0 1 {name=l49 lab=midf[12:0]}
C {devices/lab_pin.sym} 1770 -800 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1730 -800 0 0 {name=l51 lab=pbias}
T {unit size, 13 for fixed into dr} 1690 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -600 0 0 {name=MUFB[12:0] L=18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -630 0 1 {name=l52 lab=midf[12:0]}
C {devices/lab_pin.sym} 1770 -570 0 1 {name=l53 lab=dr}
C {devices/lab_pin.sym} 1770 -600 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1730 -600 0 0 {name=l55 lab=pbias}
T {unit size, 13 for fixed into dr} 1690 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -800 0 0 {name=MUPA[9:0] L=18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -830 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 2120 -770 0 1 {name=l57 lab=midpark[9:0]}
C {devices/lab_pin.sym} 2120 -800 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2080 -800 0 0 {name=l59 lab=pbias}
T {unit size, 10 for park} 2040 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -600 0 0 {name=MUPB[9:0] L=18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -630 0 1 {name=l60 lab=midpark[9:0]}
C {devices/lab_pin.sym} 2120 -570 0 1 {name=l61 lab=srcpark}
C {devices/lab_pin.sym} 2120 -600 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l63 lab=pbias}
T {unit size, 10 for park} 2040 -555 0 0 0.2 0.2 {}
T {steering switches} -60 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l64 lab=steer4}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l65 lab=d1}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l67 lab=trim[4]}
T {lvt W=0.42 L=0.15: small drain on d1, on at ss_cold with source near 0.65 V} -60 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 170 -300 0 0 {name=MD4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 190 -330 0 1 {name=l68 lab=steer4}
C {devices/lab_pin.sym} 190 -270 0 1 {name=l69 lab=dump}
C {devices/lab_pin.sym} 190 -300 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 150 -300 0 0 {name=l71 lab=trim_n[4]}
T {as MS4} 110 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 -300 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 370 -330 0 1 {name=l72 lab=steer3}
C {devices/lab_pin.sym} 370 -270 0 1 {name=l73 lab=d1}
C {devices/lab_pin.sym} 370 -300 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 330 -300 0 0 {name=l75 lab=trim[3]}
T {as MS4} 290 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -300 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l76 lab=steer3}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l77 lab=dump}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l79 lab=trim_n[3]}
T {as MS4} 460 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -300 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l80 lab=steer2}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l81 lab=d1}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l83 lab=trim[2]}
T {as MS4} 640 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 870 -300 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 890 -330 0 1 {name=l84 lab=steer2}
C {devices/lab_pin.sym} 890 -270 0 1 {name=l85 lab=dump}
C {devices/lab_pin.sym} 890 -300 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 850 -300 0 0 {name=l87 lab=trim_n[2]}
T {as MS4} 810 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1050 -300 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1070 -330 0 1 {name=l88 lab=steer1}
C {devices/lab_pin.sym} 1070 -270 0 1 {name=l89 lab=d1}
C {devices/lab_pin.sym} 1070 -300 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1030 -300 0 0 {name=l91 lab=trim[1]}
T {as MS4} 990 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 -300 0 0 {name=MD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 -330 0 1 {name=l92 lab=steer1}
C {devices/lab_pin.sym} 1240 -270 0 1 {name=l93 lab=dump}
C {devices/lab_pin.sym} 1240 -300 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1200 -300 0 0 {name=l95 lab=trim_n[1]}
T {as MS4} 1160 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -300 0 0 {name=MS0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l96 lab=steer0}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l97 lab=d1}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l99 lab=trim[0]}
T {as MS4} 1340 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1570 -300 0 0 {name=MD0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1590 -330 0 1 {name=l100 lab=steer0}
C {devices/lab_pin.sym} 1590 -270 0 1 {name=l101 lab=dump}
C {devices/lab_pin.sym} 1590 -300 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1550 -300 0 0 {name=l103 lab=trim_n[0]}
T {as MS4} 1510 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -300 0 0 {name=MSP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l104 lab=srcpark}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l105 lab=dr}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l107 lab=park}
T {as MS4} 2040 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2270 -300 0 0 {name=MDP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2290 -330 0 1 {name=l108 lab=srcpark}
C {devices/lab_pin.sym} 2290 -270 0 1 {name=l109 lab=dump}
C {devices/lab_pin.sym} 2290 -300 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 2250 -300 0 0 {name=l111 lab=park_n}
T {as MS4} 2210 -255 0 0 0.2 0.2 {}
T {dump, held near dr} -60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MDUMP L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l112 lab=dump}
C {devices/lab_pin.sym} 20 80 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 20 50 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} -20 50 0 0 {name=l115 lab=dump}
T {W=8 L=2: dump within 20 mV of dr, so a steered unit sees no drain step} -60 95 0 0 0.2 0.2 {}
T {switch drive} 390 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=MIP[4:0] L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 470 30 0 1 {name=l117 lab=trim_n[4:0]}
C {devices/lab_pin.sym} 470 0 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 430 0 0 0 {name=l119 lab=trim[4:0]}
T {W=0.84 L=0.5: static logic, off at code 1 with en low, and L=0.15 leaks 37 nA at ff_hot} 390 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 200 0 0 {name=MIN[4:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 170 0 1 {name=l120 lab=trim_n[4:0]}
C {devices/lab_pin.sym} 470 230 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 470 200 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 430 200 0 0 {name=l123 lab=trim[4:0]}
T {W=0.42 L=0.15: minimum} 390 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MIPP L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l125 lab=park_n}
C {devices/lab_pin.sym} 820 0 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l127 lab=park}
T {W=0.84 L=0.5: off while park is high, as with en low} 740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MINP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l128 lab=park_n}
C {devices/lab_pin.sym} 820 230 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 780 200 0 0 {name=l131 lab=park}
T {W=0.42 L=0.15: minimum} 740 245 0 0 0.2 0.2 {}
T {group cascodes, gate on dr} -60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 450 0 0 {name=MC4 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l200 lab=src4}
C {devices/lab_pin.sym} 20 480 0 1 {name=l201 lab=steer4}
C {devices/lab_pin.sym} 20 450 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} -20 450 0 0 {name=l203 lab=dr}
T {lvt W=2 L=0.35: 16 units, weak inversion, keeps src4 0.39 V below vdd at ss_cold} -60 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 450 0 0 {name=MC3 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 370 420 0 1 {name=l204 lab=src3}
C {devices/lab_pin.sym} 370 480 0 1 {name=l205 lab=steer3}
C {devices/lab_pin.sym} 370 450 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 330 450 0 0 {name=l207 lab=dr}
T {lvt W=1 L=0.35: 8 units, near the current density of MC4} 290 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 450 0 0 {name=MC2 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 420 0 1 {name=l208 lab=src2}
C {devices/lab_pin.sym} 720 480 0 1 {name=l209 lab=steer2}
C {devices/lab_pin.sym} 720 450 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 680 450 0 0 {name=l211 lab=dr}
T {lvt W=0.5 L=0.35: 4 units, near the current density of MC4} 640 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 450 0 0 {name=MC1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1070 420 0 1 {name=l212 lab=src1}
C {devices/lab_pin.sym} 1070 480 0 1 {name=l213 lab=steer1}
C {devices/lab_pin.sym} 1070 450 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 1030 450 0 0 {name=l215 lab=dr}
T {lvt W=0.42 L=0.35: 2 units, smallest drain on steer1} 990 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 450 0 0 {name=MC0 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l216 lab=src0}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l217 lab=steer0}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l219 lab=dr}
T {lvt W=0.42 L=0.35: one unit, 0.2 V of drain-source at ff_hot} 1340 495 0 0 0.2 0.2 {}
