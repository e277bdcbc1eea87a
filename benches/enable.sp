* bunzcd enable: en rises while the low side conducts forward current, blank held high for the wake-up time
.include ../spice/bunzcd.spice
.include power_stage.spice

* wake-up time: ss_cold needs 4 us (a false flag of 97 ns with 3.5 us), so twice that
.param wake=8u
.param released={1e-6 + wake}

* supplies: detector, power stage, converter output
vsupply supply 0 {vdd}
rsupply supply vdd 1
vinput vin 0 {vdd}
voutput outsrc 0 dc 0
routput outsrc vout 5

* low side on throughout; the converter output is set below for a -9 mV drop
vls lssrc 0 {vdd}
vhs hssrc 0 0
xls vdd vss lssrc ls_on logic_in
xhs vdd vss hssrc hs_on logic_in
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
xt4 vdd vss t4 trim4 logic_in
xt3 vdd vss t3 trim3 logic_in
xt2 vdd vss t2 trim2 logic_in
xt1 vdd vss t1 trim1 logic_in
xt0 vdd vss t0 trim0 logic_in

* controller: en rises at 1 us, blank is already high and falls the wake-up time later
ven ensrc 0 pwl(0 0 1u 0 1.002u {vdd})
xen vdd vss ensrc en logic_in
vblk blanksrc 0 pwl(0 {vdd} {released} {vdd} {released + 2e-9} 0)
xblank vdd vss blanksrc blank logic_in

.option method=gear

.control
set num_threads=1
save v(sw) v(swgnd) v(zc) v(en) v(blank) v(vin) v(rondrain)

* forward current for a drop of 9 mV across the measured on-resistance
op
let ron = v(rondrain) / 10m
let level = -9m * (5 + ron) / ron
alter voutput dc = $&level
echo "ron_ohm = $&ron"

tran 0.5n 12u 0 1n

* time with the flag high from en on, and the drop that the detector saw
let half = v(vin)[0] / 2
meas tran enabled when v(en)=$&half rise=1
let high = (v(zc) gt half) * (time ge enabled)
let spent = integ(high)
let false_ns = spent[length(spent) - 1] * 1e9
let vsense = v(sw) - v(swgnd)
meas tran drop_start find vsense at=1u
meas tran drop_end find vsense at=11.9u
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
