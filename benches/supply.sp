* bunzcd supply current: blanked, then sensing with the flag low and high, and disabled
.include ../spice/bunzcd.spice
.include power_stage.spice

* detector supply apart from the bench logic, so only the detector is measured
vsupply supply 0 {vdd}
rsupply supply vdd 1
vbench vbench 0 {vdd}
vinput vin 0 {vdd}

* blanked with the high side on (0 to 10 us), then the low side on at -15 mV (10 to 20 us) and +15 mV (20 to 30 us)
vhs hssrc 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
vls lssrc 0 pwl(0 0 10.02u 0 10.022u {vdd})
vblk blanksrc 0 pwl(0 {vdd} 10.2u {vdd} 10.202u 0)
voutput outsrc 0 pwl(0 {vdd} 10u {vdd} 10.01u -15m 20u -15m 20.2u 15m)
xhs vbench 0 hssrc hs_on logic_in
xls vbench 0 lssrc ls_on logic_in
xpower vin 0 drain ls_on hs_on power_stage
lind drain vout 1u
routput vout outsrc 0.1

rsense drain sw 1
rsensegnd swgnd 0 1
rground vss 0 1

xdut vdd vss sw swgnd en blank trim4 trim3 trim2 trim1 trim0 zc bunzcd
xload vbench 0 zc zcb flag_load
ven ensrc 0 pwl(0 0 100n 0 102n {vdd})
xen vbench 0 ensrc en logic_in
xblank vbench 0 blanksrc blank logic_in
vhigh high 0 {vdd}
xt4 vbench 0 0 trim4 logic_in
xt3 vbench 0 high trim3 logic_in
xt2 vbench 0 high trim2 logic_in
xt1 vbench 0 0 trim1 logic_in
xt0 vbench 0 high trim0 logic_in

* Six detectors on the same sense lines, each on its own supply, at codes 00000, 01101 and 11111
* with blank high and low. They run from 0.1 to 5 us and are disabled after, so that the disabled
* state is reached from a running one.
voff offsrc 0 pwl(0 0 100n 0 102n {vdd} 5u {vdd} 5.002u 0)
xenoff vbench 0 offsrc enoff logic_in
xlow vbench 0 0 low logic_in
xhigh vbench 0 high hi logic_in

vsupply00h supply00h 0 {vdd}
rsupply00h supply00h vdd00h 1
xoff00h vdd00h vss sw swgnd enoff hi low low low low low zc00h bunzcd
xload00h vbench 0 zc00h zcb00h flag_load
vsupply00l supply00l 0 {vdd}
rsupply00l supply00l vdd00l 1
xoff00l vdd00l vss sw swgnd enoff low low low low low low zc00l bunzcd
xload00l vbench 0 zc00l zcb00l flag_load
vsupply13h supply13h 0 {vdd}
rsupply13h supply13h vdd13h 1
xoff13h vdd13h vss sw swgnd enoff hi trim4 trim3 trim2 trim1 trim0 zc13h bunzcd
xload13h vbench 0 zc13h zcb13h flag_load
vsupply13l supply13l 0 {vdd}
rsupply13l supply13l vdd13l 1
xoff13l vdd13l vss sw swgnd enoff low trim4 trim3 trim2 trim1 trim0 zc13l bunzcd
xload13l vbench 0 zc13l zcb13l flag_load
vsupply31h supply31h 0 {vdd}
rsupply31h supply31h vdd31h 1
xoff31h vdd31h vss sw swgnd enoff hi hi hi hi hi hi zc31h bunzcd
xload31h vbench 0 zc31h zcb31h flag_load
vsupply31l supply31l 0 {vdd}
rsupply31l supply31l vdd31l 1
xoff31l vdd31l vss sw swgnd enoff low hi hi hi hi hi zc31l bunzcd
xload31l vbench 0 zc31l zcb31l flag_load

.control
set num_threads=1

* gmin's 1 pS across every reverse-biased junction adds about 0.17 nA a detector at tt, several
* times its leakage, so the simulator's floor is lowered to 1 fS
option gmin=1e-15

save i(vsupply) v(zc) v(sw)
tran 2n 30u 0 10n
let idd = -i(vsupply) * 1e6
meas tran blanked avg idd from=4u to=10u
meas tran flaglow avg idd from=14u to=20u
meas tran flaghigh avg idd from=24u to=30u
meas tran zclow avg v(zc) from=14u to=20u
meas tran zchigh avg v(zc) from=24u to=30u
let largest = max(blanked, max(flaglow, flaghigh))
let swlow = vecmin(v(sw))
let swhigh = vecmax(v(sw))
echo "idd_blanked_ua = $&blanked"
echo "idd_flag_low_ua = $&flaglow"
echo "idd_flag_high_ua = $&flaghigh"
echo "zc_low_v = $&zclow"
echo "zc_high_v = $&zchigh"
echo "sw_min_v = $&swlow"
echo "sw_max_v = $&swhigh"
echo "idd_ua = $&largest"

* Disabled: a separate run of 6 ms, since leakage settles over milliseconds at tt and the first
* run's 10 ns step would make that long. The two last milliseconds are compared to show it settled.
save i(vsupply00h) i(vsupply00l) i(vsupply13h) i(vsupply13l) i(vsupply31h) i(vsupply31l)
+ v(zc00h) v(zc00l) v(zc13h) v(zc13l) v(zc31h) v(zc31l)
tran 10n 6m 0 5u
let worst = 0
let drift = 0
let zcoff = 0
foreach case 00h 00l 13h 13l 31h 31l
  let idd$case = -i(vsupply$case) * 1e9
  meas tran early$case avg idd$case from=4m to=5m
  meas tran late$case avg idd$case from=5m to=6m
  meas tran zcmax$case max v(zc$case) from=6u to=6m
  let early = early$case
  let late = late$case
  let zcmax = zcmax$case
  echo "idd_disabled_{$case}_na = $&late"
  let worst = max(worst, late)
  let drift = max(drift, abs(late - early))
  let zcoff = max(zcoff, zcmax)
end
echo "idd_disabled_drift_na = $&drift"
echo "zc_disabled_max_v = $&zcoff"
echo "idd_disabled_na = $&worst"
.endc
.end
