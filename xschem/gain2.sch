v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=pbias}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=d1}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=dr}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=hold}
C {devices/opin.sym} -400 -120 0 0 {name=p7 lab=zc}
T {tail and pair} -140 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mtail[2:0] L=8 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {3 x W=2 L=8: copies of the pbias diode, 1.5 uA tail, for stage 2's delay with its drawn wiring} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -250 0 0 {name=Min L=0.75 W=5.4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -280 0 1 {name=l12 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -80 -220 0 1 {name=l13 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -120 -250 0 0 {name=l14 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -80 -250 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {W=5.4 L=0.75 lvt: ss_cold headroom, 6 to 7 fF on d1, 7.7 mV pair sigma} -40 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -250 0 0 {name=Mref L=0.75 W=5.4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l16 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l18 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {as Min} 160 -270 0 0 0.2 0.2 {}
T {mirror load} -140 -170 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=Mdiode L=2 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -130 0 1 {name=l20 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -80 -70 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -80 -100 0 1 {name=l23 sig_type=std_logic lab=vss}
T {W=1 L=2: 2.4 mV sigma, small gate load keeps the mirror pole fast} -40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=Mout L=2 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l24 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l26 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l27 sig_type=std_logic lab=vss}
T {as Mdiode} 160 -120 0 0 0.2 0.2 {}
T {current-limited inverter} 460 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=Mload L=16 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l31 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l32 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {W=0.42 L=16: about 0.1 uA, bounds the current while zc is high} 560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -250 0 0 {name=Msense L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l34 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l36 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l37 sig_type=std_logic lab=vss}
T {W=1 L=0.15 lvt: discharges outb and its wiring with little overdrive on out, so the flag follows the DC trip point closely; 1.2 fF on out} 560 -270 0 0 0.2 0.2 {}
T {hold gate} 760 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=Mnor1 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l39 sig_type=std_logic lab=norx}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l40 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {W=1: series pair drives inv_1 and 20 fF} 960 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -250 0 0 {name=Mnor2 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l42 sig_type=std_logic lab=norx}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l43 sig_type=std_logic lab=zc}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l44 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {hvt, as Mnor1 otherwise: alone off while hold is high, 93 pA at ff_hot where standard leaks 57 nA} 960 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=Mnor3 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l46 sig_type=std_logic lab=zc}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l48 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l49 sig_type=std_logic lab=vss}
T {W=0.5: fast zc fall} 860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=Mnor4 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l50 sig_type=std_logic lab=zc}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l52 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l53 sig_type=std_logic lab=vss}
T {hold forces zc low} 1060 -120 0 0 0.2 0.2 {}
