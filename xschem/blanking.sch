v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -470 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -440 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -500 -410 0 0 {name=p4 lab=blank}
C {devices/iopin.sym} -500 -380 0 0 {name=p5 lab=sw}
C {devices/iopin.sym} -500 -350 0 0 {name=p6 lab=swgnd}
C {devices/iopin.sym} -500 -320 0 0 {name=p7 lab=xs}
C {devices/iopin.sym} -500 -290 0 0 {name=p8 lab=xr}
C {devices/opin.sym} -500 -260 0 0 {name=p9 lab=park}
C {devices/opin.sym} -500 -230 0 0 {name=p10 lab=hold}
T {enable and blank decode} -40 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=Meninvp L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l12 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l13 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {minimum size} 60 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=Meninvn L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l15 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l17 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l18 sig_type=std_logic lab=vss}
T {minimum size} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=Monp1 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l20 sig_type=std_logic lab=onx}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l21 sig_type=std_logic lab=blank}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {W=2: series pair closes the switches in 0.2 ns} 360 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -500 0 0 {name=Monp2 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l23 sig_type=std_logic lab=onx}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l24 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l25 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {hvt, as Monp1 otherwise: alone off with en and blank low, 23 pA at ff_hot where standard leaks 0.1 uA} 360 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=Monn1 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l27 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l29 sig_type=std_logic lab=blank}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l30 sig_type=std_logic lab=vss}
T {opens the switches fast} 260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=Monn2 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l31 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l33 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l34 sig_type=std_logic lab=vss}
T {as Monn1} 460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=Moffp L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l36 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l37 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {W=1: drives the shunt and clamp} 760 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=Moffn L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l39 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l41 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l42 sig_type=std_logic lab=vss}
T {minimum size} 760 -420 0 0 0.2 0.2 {}
T {release delay} 960 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=Mdelayp L=1 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l44 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l45 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {W=0.42 L=1: weak pull-up, small gate so the fall of off couples little into late} 1060 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=Mdelayn L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l47 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l49 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l50 sig_type=std_logic lab=vss}
T {W=1: fast pull-down, park and hold assert at once} 1060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -450 0 0 {name=Cdelay model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -480 0 0 {name=l51 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1200 -420 0 0 {name=l52 sig_type=std_logic lab=vss}
T {cap_mim_m3_1 8 x 8: about 130 fF on late, sets the release delay} 1230 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=Mparkp L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l54 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l55 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {W=1: drives ten park switches} 1460 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=Mparkn L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l57 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l59 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l60 sig_type=std_logic lab=vss}
T {minimum size} 1460 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=Mholdp L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l62 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l63 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {as Mparkp} 1460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=Mholdn L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l65 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l67 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l68 sig_type=std_logic lab=vss}
T {as Mparkn} 1460 -320 0 0 0.2 0.2 {}
T {sense path} -40 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=Mseries L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l69 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l70 sig_type=std_logic lab=tee}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l71 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l72 sig_type=std_logic lab=vss}
T {W=4: about 190 ohm at ss_cold, narrow enough that the shunt holds tee while sw sits at -0.9 V} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=Mshunt L=0.15 W=12 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l73 sig_type=std_logic lab=tee}
C {devices/lab_pin.sym} 20 80 0 1 {name=l74 sig_type=std_logic lab=swgnd}
C {devices/lab_pin.sym} -20 50 0 0 {name=l75 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 50 0 1 {name=l76 sig_type=std_logic lab=vss}
T {W=12: Mseries conducts at sw = -0.9 V, so the shunt must hold tee within 10 mV of swgnd} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=Mgaten L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l77 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l78 sig_type=std_logic lab=tee}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l79 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l80 sig_type=std_logic lab=vss}
T {W=3: about 200 ohm at ss_cold} 460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 50 0 0 {name=Mgatep L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 1 {name=l81 sig_type=std_logic lab=tee}
C {devices/lab_pin.sym} 420 80 0 1 {name=l82 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 380 50 0 0 {name=l83 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 420 50 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {W=1: off near 0 V, completes the gate} 460 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=Mclamp L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l85 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l86 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l87 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l88 sig_type=std_logic lab=vss}
T {W=1: carries 1.5 uA while blanked} 760 -120 0 0 0.2 0.2 {}
T {replica path} -40 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=Mrseries L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l91 sig_type=std_logic lab=rpass}
C {devices/lab_pin.sym} 20 280 0 1 {name=l92 sig_type=std_logic lab=tr}
C {devices/lab_pin.sym} -20 250 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l94 sig_type=std_logic lab=vss}
T {copy of Mseries, always on} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=Mrgaten L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l95 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 420 280 0 1 {name=l96 sig_type=std_logic lab=tr}
C {devices/lab_pin.sym} 380 250 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 250 0 1 {name=l98 sig_type=std_logic lab=vss}
T {copy of Mgaten, always on} 460 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=Mrgatep L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l99 sig_type=std_logic lab=tr}
C {devices/lab_pin.sym} 420 430 0 1 {name=l100 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 380 400 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {copy of Mgatep, always on} 460 380 0 0 0.2 0.2 {}
T {pass devices} -440 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -100 0 0 {name=Mpass L=0.15 W=12 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l201 sig_type=std_logic lab=sw}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l202 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l203 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -380 -100 0 1 {name=l204 sig_type=std_logic lab=vss}
T {W=12 lvt: 350 ohm at ss_cold with its gate at vdd/2; sw rises 1.1 V above its gate at most} -340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 250 0 0 {name=Mrpass L=0.15 W=12 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 220 0 1 {name=l205 sig_type=std_logic lab=swgnd}
C {devices/lab_pin.sym} -380 280 0 1 {name=l206 sig_type=std_logic lab=rpass}
C {devices/lab_pin.sym} -420 250 0 0 {name=l207 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -380 250 0 1 {name=l208 sig_type=std_logic lab=vss}
T {copy of Mpass} -340 230 0 0 0.2 0.2 {}
T {mid-rail gate} 1560 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=Mmidtop1 L=16 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l210 sig_type=std_logic lab=midup}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l211 sig_type=std_logic lab=midup}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {W=0.42 L=16: four diodes in own wells, each at a quarter of vdd in weak inversion, 25 pA at ff_hot} 1660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 50 0 0 {name=Mmidtop2 L=16 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 20 0 1 {name=l213 sig_type=std_logic lab=midup}
C {devices/lab_pin.sym} 1620 80 0 1 {name=l214 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1580 50 0 0 {name=l215 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l216 sig_type=std_logic lab=midup}
T {as Mmidtop1} 1660 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=Mmidbottom1 L=16 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l217 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l218 sig_type=std_logic lab=middown}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l219 sig_type=std_logic lab=middown}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l220 sig_type=std_logic lab=mid}
T {as Mmidtop1} 1660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 350 0 0 {name=Mmidbottom2 L=16 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l221 sig_type=std_logic lab=middown}
C {devices/lab_pin.sym} 1620 380 0 1 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l224 sig_type=std_logic lab=middown}
T {as Mmidtop1} 1660 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -100 0 0 {name=Cmidtop model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -130 0 0 {name=l225 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1900 -70 0 0 {name=l226 sig_type=std_logic lab=vdd}
T {cap_mim_m3_1 11 x 11 against Cmid's 10 x 10: mid follows vdd/2 at power-up, which the diodes take milliseconds to do when cold. The extra 40 fF balances the pass gates and wiring that hang mid toward ground. Top plate on mid, as in Cmid, so each bottom plate's substrate capacitance sits on a supply} 1930 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 200 0 0 {name=Cmid model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l227 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l228 sig_type=std_logic lab=vss}
T {cap_mim_m3_1 10 x 10: holds mid against the swing of sw} 1930 190 0 0 0.2 0.2 {}
