* bunzcd enable: en rises while the low side conducts forward current, blank held high for the wake-up time
.include ../spice/bunzcd.spice
.include power_stage.spice

* wake-up time after en; running=1 holds en high from the start for the running operating point,
* held=1 keeps blank high throughout for the settling case
.param wake=2u
.param running=0
.param held=0
.param released={1e-6 + wake + held}

* supplies: detector, bench logic, power stage, converter output
vsupply supply 0 {vdd}
rsupply supply vdd 1
vbench bench 0 {vdd}
vinput vin 0 {vdd}
voutput outsrc 0 dc 0
routput outsrc vout 5

* low side on throughout; the converter output is set below for a -9 mV drop
vls lssrc 0 {vdd}
vhs hssrc 0 0
xls bench 0 lssrc ls_on logic_in
xhs bench 0 hssrc hs_on logic_in
xpower vin 0 drain ls_on hs_on power_stage
lind drain vout 100u
xron vin 0 rondrain ron_probe

* Kelvin sense lines and detector ground
rsense drain sw 1
rsensegnd swgnd 0 1
rground vss 0 1

* detector at code 01101
xdut vdd vss sw swgnd en blank trim4 trim3 trim2 trim1 trim0 zc bunzcd
xload vdd vss zc zcb flag_load
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 {vdd}
vt1 t1 0 0
vt0 t0 0 {vdd}
xt4 bench 0 t4 trim4 logic_in
xt3 bench 0 t3 trim3 logic_in
xt2 bench 0 t2 trim2 logic_in
xt1 bench 0 t1 trim1 logic_in
xt0 bench 0 t0 trim0 logic_in

* controller: en rises at 1 us, blank is already high and falls the wake-up time later
ven ensrc 0 pwl(0 {running*vdd} 1u {running*vdd} 1.002u {vdd})
xen bench 0 ensrc en logic_in
vblk blanksrc 0 pwl(0 {vdd} {released} {vdd} {released + 2e-9} 0)
xblank bench 0 blanksrc blank logic_in

* The zero-current state of the bias also solves the DC equations, so the running
* operating point is started from the running one.
.nodeset v(xdut.xbias.ngate)=0.5 v(xdut.xbias.pgate)=0.6 v(xdut.pbias)=1.0

.option method=gear

.control
set num_threads=1
save v(sw) v(swgnd) v(zc) v(en) v(blank) v(vin) v(rondrain) i(vsupply)

* running state: en and blank high from the start
alterparam running=1
reset
op
let iop = -i(vsupply)
let iop_ua = iop * 1e6
echo "iop_ua = $&iop_ua"
set iop_value = $&iop

* forward current for a drop of 9 mV across the measured on-resistance
alterparam running=0
alterparam held=1
reset
op
let ron = v(rondrain) / 10m
let level = -9m * (5 + ron) / ron
echo "ron_ohm = $&ron"
set level_value = $&level
alter voutput dc = $level_value

* Settling with blank held high, so that the release's own switching charge is
* not counted: the last time the supply current lies outside 10 % of the running
* operating point, and the charge drawn from en to then. A dead operating point, a
* current still outside the band at the end or one never outside it fails with 1e6.
tran 0.5n 9u 0 1n
let iop = $iop_value
let half = v(vin)[0] / 2
meas tran enabled when v(en)=$&half rise=1
let idd = -i(vsupply)
let dev = abs(idd - iop) / iop
let outside = (dev ge 0.1) * (time ge enabled)
let tlast = vecmax(outside * time)
let charge = integ(idd)
let settle_us = 1e6
let wake_charge_pc = 1e6
if iop gt 1e-6
  if dev[length(dev) - 1] lt 0.1
    if tlast gt enabled
      meas tran charge_start find charge at=$&enabled
      meas tran charge_end find charge at=$&tlast
      let settle_us = (tlast - enabled) * 1e6
      let wake_charge_pc = (charge_end - charge_start) * 1e12
    end
  end
end
let idd_end_ua = idd[length(idd) - 1] * 1e6
echo "idd_end_ua = $&idd_end_ua"
echo "settle_us = $&settle_us"
echo "wake_charge_pc = $&wake_charge_pc"

* blank released the wake-up time after en
alterparam held=0
reset
alter voutput dc = $level_value
tran 0.5n 6u 0 1n

* time with the flag high from en on, and the drop that the detector saw
let half = v(vin)[0] / 2
meas tran enabled when v(en)=$&half rise=1
let high = (v(zc) gt half) * (time ge enabled)
let spent = integ(high)
let false_ns = spent[length(spent) - 1] * 1e9
let vsense = v(sw) - v(swgnd)
meas tran drop_start find vsense at=1u
meas tran drop_end find vsense at=5.9u
let drop_start_mv = drop_start * 1e3
let drop_end_mv = drop_end * 1e3
let sw_low = vecmin(v(sw))
let sw_high = vecmax(v(sw))
echo "drop_start_mv = $&drop_start_mv"
echo "drop_end_mv = $&drop_end_mv"
echo "sw_min_v = $&sw_low"
echo "sw_max_v = $&sw_high"
echo "false_ns = $&false_ns"
.endc
.end
