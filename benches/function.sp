* bunzcd function: four DCM cycles, the flag turning the low-side switch off
.include ../spice/bunzcd.spice
.include power_stage.spice

* supplies: detector, power stage, converter output
vsupply supply 0 {vdd}
rsupply supply vdd 1
vinput vin 0 {vdd}
voutput outsrc 0 pwl(0 1.0 18u 1.0 18.01u 0.1)
routput outsrc vout 0.1

* power stage and inductor; the inductance is set from the measured on-resistance below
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
ven ensrc 0 pwl(0 0 100n 0 102n {vdd})
xen vdd vss ensrc en logic_in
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

* controller: cycle starts at 7, 11, 18 and 25 us; blank stays high from en until the first
* release at 8.69 us, which covers the wake-up time of 8 us
* high side on for 1.5 us (fast cycles) or 0.3 us (slow), 20 ns dead time, release 150 ns after turn-on
vhs hssrc 0 pwl(0 0 7u 0 7.002u {vdd} 8.5u {vdd} 8.502u 0 11u 0 11.002u {vdd} 12.5u {vdd} 12.502u 0
+ 18u 0 18.002u {vdd} 18.3u {vdd} 18.302u 0 25u 0 25.002u {vdd} 25.3u {vdd} 25.302u 0)
xhs vdd vss hssrc hs_on logic_in
vset setsrc 0 pwl(0 {vdd} 8.52u {vdd} 8.522u 0 8.542u 0 8.544u {vdd} 12.52u {vdd} 12.522u 0 12.542u 0 12.544u {vdd}
+ 18.32u {vdd} 18.322u 0 18.342u 0 18.344u {vdd} 25.32u {vdd} 25.322u 0 25.342u 0 25.344u {vdd})
xset vdd vss setsrc set_n logic_in
vend endsrc 0 pwl(0 0 6.9u 0 6.902u {vdd} 10.9u {vdd} 10.902u 0 10.95u 0 10.952u {vdd}
+ 17.9u {vdd} 17.902u 0 17.95u 0 17.952u {vdd} 24.9u {vdd} 24.902u 0 24.95u 0 24.952u {vdd}
+ 31.9u {vdd} 31.902u 0 31.95u 0 31.952u {vdd})
xend vdd vss endsrc end_n logic_in
vsense sensesrc 0 pwl(0 0 8.69u 0 8.692u {vdd} 10.8u {vdd} 10.802u 0 12.69u 0 12.692u {vdd} 17.8u {vdd} 17.802u 0
+ 18.49u 0 18.492u {vdd} 24.8u {vdd} 24.802u 0 25.49u 0 25.492u {vdd} 31.8u {vdd} 31.802u 0)
xsense vdd vss sensesrc sense logic_in

* set-reset latch: set by the turn-on pulse, reset by the flag or the end of the cycle
xlatchq set_n qb vss vss vdd vdd ls_on sky130_fd_sc_hd__nand2_1
xlatchqb zcb end_n ls_on vss vss vdd vdd qb sky130_fd_sc_hd__nand3_1
xblank ls_on sense vss vss vdd vdd blank sky130_fd_sc_hd__nand2_1

.control
set num_threads=1
save v(sw) v(swgnd) v(zc) v(zcb) v(blank) v(sense) v(ls_on) v(xpower.lsgate) i(lind) v(rondrain) i(vsupply) v(vin)

* terminals of the blanking cell's devices
save v(en) v(vdd) v(vss) v(xdut.hold) v(xdut.park) v(xdut.xblanking.enb) v(xdut.xblanking.late) v(xdut.xblanking.mid) v(xdut.xblanking.middown) v(xdut.xblanking.midup) v(xdut.xblanking.off) v(xdut.xblanking.on) v(xdut.xblanking.onx) v(xdut.xblanking.pass) v(xdut.xblanking.rpass) v(xdut.xblanking.tee) v(xdut.xblanking.tr) v(xdut.xr) v(xdut.xs)

* slope from the on-resistance: 20 mV/us at 1.0 V across the inductor
op
let ron = v(rondrain) / 10m
let lvalue = ron * 1.0 / 20e3
alter lind = lvalue
echo "ron_ohm = $&ron"

* the flag is a pulse of about 1.5 ns before the hold clears it, so the step is held short
option method=gear
tran 0.25n 32u 0 0.25n

let vsense = v(sw) - v(swgnd)
let half = v(vin)[0] / 2
let slope_fast = 20
let slope_slow = 2

* switch-off command and drop, each cycle
meas tran toff1 when v(ls_on)=$&half fall=1 from=8.6u to=11u
meas tran toff2 when v(ls_on)=$&half fall=1 from=12.6u to=18u
meas tran toff3 when v(ls_on)=$&half fall=1 from=18.4u to=25u
meas tran toff4 when v(ls_on)=$&half fall=1 from=25.4u to=32u
meas tran drop1 find vsense at=toff1
meas tran drop2 find vsense at=toff2
meas tran drop3 find vsense at=toff3
meas tran drop4 find vsense at=toff4

* flag edges after release, each cycle, as the load inverter passes them on. The latch clears zc
* within about 1.5 ns, and at ff_hot zc peaked at 0.990 V, just short of half the supply, while the
* inverter's output fell to 0.17 V and reset the latch.
let high = v(zcb) lt half
let n = length(high)
let later = time[1, n - 1]
let edge = (high[1, n - 1] - high[0, n - 2]) gt 0.5
let edges1 = mean(edge * (later ge 8.69u) * (later le 11u)) * (n - 1)
let edges2 = mean(edge * (later ge 12.69u) * (later le 18u)) * (n - 1)
let edges3 = mean(edge * (later ge 18.49u) * (later le 25u)) * (n - 1)
let edges4 = mean(edge * (later ge 25.49u) * (later le 32u)) * (n - 1)

let high1 = 4m + 100n * slope_fast * 1e3
let high3 = 4m + 100n * slope_slow * 1e3
let ok1 = (edges1 gt 0.5) and (edges1 lt 1.5) and (drop1 ge -4m) and (drop1 le high1)
let ok2 = (edges2 gt 0.5) and (edges2 lt 1.5) and (drop2 ge -4m) and (drop2 le high1)
let ok3 = (edges3 gt 0.5) and (edges3 lt 1.5) and (drop3 ge -4m) and (drop3 le high3)
let ok4 = (edges4 gt 0.5) and (edges4 lt 1.5) and (drop4 ge -4m) and (drop4 le high3)
let cycles = ok1 + ok2 + ok3 + ok4

* reverse charge while the low side conducts
let conducting = v(xpower.lsgate) gt half
let reverse = (i(lind) lt 0) * conducting * (-i(lind))
let charge = integ(reverse)
let charge_pc = charge[length(charge) - 1] * 1e12 / 4

let drop1_mv = drop1 * 1e3
let drop2_mv = drop2 * 1e3
let drop3_mv = drop3 * 1e3
let drop4_mv = drop4 * 1e3
* gate excess over the blanking cell's devices
* Each step reads the one before, so a missing node leaves gate_excess undefined and the figure unprinted.
let gap1 = max(0, vecmax(abs(v(en) - v(xdut.xblanking.enb))))
let gap2 = max(gap1, vecmax(abs(v(en) - v(vdd))))
let gap3 = max(gap2, vecmax(abs(v(en) - v(vss))))
let gap4 = max(gap3, vecmax(abs(v(blank) - v(xdut.xblanking.onx))))
let gap5 = max(gap4, vecmax(abs(v(blank) - v(vdd))))
let gap6 = max(gap5, vecmax(abs(v(xdut.xblanking.enb) - v(xdut.xblanking.on))))
let gap7 = max(gap6, vecmax(abs(v(xdut.xblanking.enb) - v(xdut.xblanking.onx))))
let gap8 = max(gap7, vecmax(abs(v(vdd) - v(xdut.xblanking.enb))))
let gap9 = max(gap8, vecmax(abs(v(blank) - v(xdut.xblanking.on))))
let gap10 = max(gap9, vecmax(abs(v(blank) - v(vss))))
let gap11 = max(gap10, vecmax(abs(v(vss) - v(xdut.xblanking.enb))))
let gap12 = max(gap11, vecmax(abs(v(xdut.xblanking.off) - v(xdut.xblanking.on))))
let gap13 = max(gap12, vecmax(abs(v(vdd) - v(xdut.xblanking.on))))
let gap14 = max(gap13, vecmax(abs(v(vss) - v(xdut.xblanking.on))))
let gap15 = max(gap14, vecmax(abs(v(xdut.xblanking.late) - v(xdut.xblanking.off))))
let gap16 = max(gap15, vecmax(abs(v(vdd) - v(xdut.xblanking.off))))
let gap17 = max(gap16, vecmax(abs(v(vss) - v(xdut.xblanking.off))))
let gap18 = max(gap17, vecmax(abs(v(xdut.park) - v(xdut.xblanking.late))))
let gap19 = max(gap18, vecmax(abs(v(vdd) - v(xdut.xblanking.late))))
let gap20 = max(gap19, vecmax(abs(v(vss) - v(xdut.xblanking.late))))
let gap21 = max(gap20, vecmax(abs(v(xdut.hold) - v(xdut.xblanking.late))))
let gap22 = max(gap21, vecmax(abs(v(xdut.xblanking.on) - v(xdut.xblanking.pass))))
let gap23 = max(gap22, vecmax(abs(v(xdut.xblanking.on) - v(xdut.xblanking.tee))))
let gap24 = max(gap23, vecmax(abs(v(xdut.xblanking.off) - v(xdut.xblanking.tee))))
let gap25 = max(gap24, vecmax(abs(v(swgnd) - v(xdut.xblanking.off))))
let gap26 = max(gap25, vecmax(abs(v(xdut.xblanking.on) - v(xdut.xs))))
let gap27 = max(gap26, vecmax(abs(v(xdut.xblanking.off) - v(xdut.xs))))
let gap28 = max(gap27, vecmax(abs(v(xdut.xblanking.off) - v(xdut.xr))))
let gap29 = max(gap28, vecmax(abs(v(vdd) - v(xdut.xblanking.rpass))))
let gap30 = max(gap29, vecmax(abs(v(vdd) - v(xdut.xblanking.tr))))
let gap31 = max(gap30, vecmax(abs(v(vdd) - v(vss))))
let gap32 = max(gap31, vecmax(abs(v(vdd) - v(xdut.xr))))
let gap33 = max(gap32, vecmax(abs(v(vss) - v(xdut.xr))))
let gap34 = max(gap33, vecmax(abs(v(vss) - v(xdut.xblanking.tr))))
let gap35 = max(gap34, vecmax(abs(v(sw) - v(xdut.xblanking.mid))))
let gap36 = max(gap35, vecmax(abs(v(xdut.xblanking.mid) - v(xdut.xblanking.pass))))
let gap37 = max(gap36, vecmax(abs(v(vss) - v(xdut.xblanking.mid))))
let gap38 = max(gap37, vecmax(abs(v(swgnd) - v(xdut.xblanking.mid))))
let gap39 = max(gap38, vecmax(abs(v(xdut.xblanking.mid) - v(xdut.xblanking.rpass))))
let gap40 = max(gap39, vecmax(abs(v(vdd) - v(xdut.xblanking.midup))))
let gap41 = max(gap40, vecmax(abs(v(xdut.xblanking.mid) - v(xdut.xblanking.midup))))
let gap42 = max(gap41, vecmax(abs(v(xdut.xblanking.mid) - v(xdut.xblanking.middown))))
let gap43 = max(gap42, vecmax(abs(v(vss) - v(xdut.xblanking.middown))))
let gate_excess = gap43 - v(vin)[0]

let sw_low = vecmin(v(sw))
let sw_high = vecmax(v(sw))
echo "drop1_mv = $&drop1_mv"
echo "drop2_mv = $&drop2_mv"
echo "drop3_mv = $&drop3_mv"
echo "drop4_mv = $&drop4_mv"
echo "edges1 = $&edges1"
echo "edges2 = $&edges2"
echo "edges3 = $&edges3"
echo "edges4 = $&edges4"
echo "sw_min_v = $&sw_low"
echo "sw_max_v = $&sw_high"
echo "reverse_charge_pc = $&charge_pc"
echo "gate_excess_v = $&gate_excess"
echo "cycles_ok = $&cycles"
.endc
.end
