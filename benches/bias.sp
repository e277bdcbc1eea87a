* bunzcd bias: reference current of the enabled cell into the detector's pbias load

vsupply supply 0 {vdd}
rsupply supply vdd 1
vhalf half 0 {vdd/2}

* en rises at 2 us through a kit buffer
venable enable 0 pulse(0 {vdd} 2u 2n 2n 1 2)
xbuffer enable 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en pbias bias

* 18 consumer gates, so that pbias carries the detector's 19 with the meter
xload01 half pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload02 half pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload03 half pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload04 half pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload05 half pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload06 half pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload07 half pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload08 half pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload09 half pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload10 half pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload11 half pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload12 half pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload13 half pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload14 half pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload15 half pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload16 half pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload17 half pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload18 half pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference copy into a drain at vdd/2
xmirror meter pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmeter meter half 0

* Trapezoidal integration leaves a sawtooth on the meter current, so we use Gear
.option method=gear

.control
set num_threads=1
save vmeter#branch v(en) v(supply)
tran 10n 40u 0 50n
let iref = -1
meas tran iref avg i(vmeter) from=30u to=40u
let enabled = v(en)[length(v(en)) - 1]
let level = 0.9 * v(supply)[length(v(supply)) - 1]
if iref gt 0
  if enabled gt level
    let iref_ua = iref * 1e6
    echo "iref_ua = $&iref_ua"
  else
    echo "en did not rise"
  end
else
  echo "no reference current"
end
.endc
.end
