* bunzcd gain2: stage-2 delay on a 40 mV step at d1 - dr
.include ../build/xschem/bias.spice

vsupply vdd 0 {vdd}

* reference from the real bias cell, enabled through a kit buffer
venable ensrc 0 {vdd}
xen ensrc 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en pbias bias

* dr as stage 1 holds it: three ML2 copies into M2 as a diode, both fingers
xml2a dr pbias vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2b dr pbias vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2c dr pbias vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2a dr dr 0 0 sky130_fd_pr__nfet_01v8 l=2 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b dr dr 0 0 sky130_fd_pr__nfet_01v8 l=2 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* d1 stepped through about 250 kOhm of res_high_po, stage 1's output resistance;
* the levels follow dr once the operating point is known
vstep step 0 pwl(0 0.5 1u 0.5)
xrd1 step d1 0 sky130_fd_pr__res_high_po w=0.35 l=250

* hold released through a kit buffer, flag into a kit inverter
vhold holdsrc 0 0
xbh holdsrc 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xdut vdd 0 pbias d1 dr hold zc gain2
xflag zc 0 0 vdd vdd zcb sky130_fd_sc_hd__inv_1
cflag zc 0 20f

.control
set num_threads=1
save v(zc) v(d1) v(dr) v(vdd)
op
let low = v(dr) - 0.02
let high = v(dr) + 0.02
let half = v(vdd) / 2
set low = "$&low"
set high = "$&high"
set half = "$&half"

* up at 1 us, down at 3 us, each edge 1 ns
alter @vstep[pwl] = [ 0 $low 1u $low 1.001u $high 3u $high 3.001u $low 5u $low ]
tran 0.2n 5u
meas tran rise when v(zc) = $half rise = 1
meas tran fall when v(zc) = $half fall = 1
let delay = (rise - 1.0005u) * 1e9
let fall_delay = (fall - 3.0005u) * 1e9
echo "delay_ns = $&delay"
echo "fall_delay_ns = $&fall_delay"
.endc
.end
