v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 60 0 0 {name=p3 lab=pbias}
C {devices/ipin.sym} -500 90 0 0 {name=p4 lab=xs}
C {devices/ipin.sym} -500 120 0 0 {name=p5 lab=xr}
C {devices/ipin.sym} -500 150 0 0 {name=p6 lab=trim[4:0]}
C {devices/ipin.sym} -500 180 0 0 {name=p7 lab=park}
C {devices/opin.sym} -500 210 0 0 {name=p8 lab=d1}
C {devices/opin.sym} -500 240 0 0 {name=p9 lab=dr}
C {xschem/cgstage.sym} 0 0 0 0 {name=xstage}
C {devices/lab_pin.sym} -100 0 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -100 20 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -100 40 0 0 {name=l12 lab=pbias}
C {devices/lab_pin.sym} -100 60 0 0 {name=l13 lab=xs}
C {devices/lab_pin.sym} -100 80 0 0 {name=l14 lab=xr}
C {devices/lab_pin.sym} 100 0 0 1 {name=l15 lab=d1}
C {devices/lab_pin.sym} 100 20 0 1 {name=l16 lab=dr}
T {input stage} -60 125 0 0 0.2 0.2 {}
C {xschem/trimdac.sym} 0 300 0 0 {name=xdac}
C {devices/lab_pin.sym} -100 300 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -100 320 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -100 340 0 0 {name=l19 lab=pbias}
C {devices/lab_pin.sym} -100 360 0 0 {name=l20 lab=trim[4:0]}
C {devices/lab_pin.sym} -100 380 0 0 {name=l21 lab=park}
C {devices/lab_pin.sym} 100 300 0 1 {name=l22 lab=d1}
C {devices/lab_pin.sym} 100 320 0 1 {name=l23 lab=dr}
T {trim DAC} -60 425 0 0 0.2 0.2 {}
