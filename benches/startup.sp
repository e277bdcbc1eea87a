* bunzcd bias start-up after enable and after a supply ramp

* Test rig: the bias inside the whole detector, so that pbias carries every
* consumer gate of the frontend and stage 2 (about 12 pF), parked with blank
* high, code 01101, the sense inputs returned to ground through kit resistors
.subckt rig supply enable_in half meter
rsupply supply vdd 1
xbuffer enable_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xblankbuffer supply 0 0 vdd vdd blank sky130_fd_sc_hd__buf_2
xt4 0 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xt3 supply 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xt2 supply 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xt1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xt0 supply 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xrswitch sw 0 0 sky130_fd_pr__res_high_po_5p73 l=1
xrground swgnd 0 0 sky130_fd_pr__res_high_po_5p73 l=1
xbias vdd 0 en pbias bias
xblanking vdd 0 en blank sw swgnd xs xr park hold blanking
xfrontend vdd 0 pbias xs xr trim4 trim3 trim2 trim1 trim0 park d1 dr frontend
xgain2 vdd 0 pbias d1 dr hold zc gain2
xflag zc 0 0 vdd vdd zcb sky130_fd_sc_hd__inv_1

* reference copy
xmirror meter pbias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* case a: supply up, en rising at 5 us
vsupply_a supply_a 0 {vdd}
vhalf_a half_a 0 {vdd/2}
vmeter_a meter_a half_a 0
venable_a enable_a 0 pulse(0 {vdd} 5u 2n 2n 1 2)
xa supply_a enable_a half_a meter_a rig

* case b: supply ramp over 100 us, en tied high
vsupply_b supply_b 0 pwl(0 0 100u {vdd})
vhalf_b half_b 0 pwl(0 0 100u {vdd/2})
vmeter_b meter_b half_b 0
xb supply_b supply_b half_b meter_b rig

* running state for the reference current
vsupply_r supply_r 0 {vdd}
vhalf_r half_r 0 {vdd/2}
vmeter_r meter_r half_r 0
xr supply_r supply_r half_r meter_r rig

* The zero-current state also solves the DC equations, so the operating point
* is started from the running one to avoid judging against a dead reference.
.nodeset v(xr.xbias.ngate)=0.5 v(xr.xbias.pgate)=0.6

* Trapezoidal integration left a point-to-point sawtooth of about 20 % on
* the meter current, so we use Gear.
.option method=gear

.control
set num_threads=1

* reference current
op
let iop = i(vmeter_r)
let iop_ua = iop*1e6
echo "iop_ua = $&iop_ua"
set iop_value = $&iop

* both cases
tran 20n 125u 0 100n
let iop = $iop_value
let tend = time[length(time)-1]
meas tran tref_a when v(xa.en)=v(half_a) rise=1

* vdd counts as final at 99.9 %, 0.1 us before the ramp ends
let level = 0.999*v(supply_a)[length(time)-1]
meas tran tref_b when v(supply_b)=$&level rise=1

* last entry into the 10 % band, else the rest of the window
let dev_a = abs(i(vmeter_a) - iop)/iop
let dev_b = abs(i(vmeter_b) - iop)/iop
let tin_a = -1
let tin_b = -1
meas tran tin_a when dev_a=0.1 cross=last
meas tran tin_b when dev_b=0.1 cross=last
let settle_a = tend - tref_a
let settle_b = tend - tref_b

* a dead operating point fails both cases
if iop gt 1e-9
  if dev_a[length(time)-1] lt 0.1
    let settle_a = 0
    if tin_a gt tref_a
      let settle_a = tin_a - tref_a
    end
  end
  if dev_b[length(time)-1] lt 0.1
    let settle_b = 0
    if tin_b gt tref_b
      let settle_b = tin_b - tref_b
    end
  end
end

let settle_a_us = settle_a*1e6
let settle_b_us = settle_b*1e6
let settle_us = settle_a_us
if settle_b_us gt settle_a_us
  let settle_us = settle_b_us
end
echo "settle_a_us = $&settle_a_us"
echo "settle_b_us = $&settle_b_us"
echo "settle_us = $&settle_us"
.endc
.end
