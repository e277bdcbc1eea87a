* bunzcd frontend: stage-1 gain at code 01101 and the capacitance on d1
.include ../build/xschem/bias.spice
.include ../build/xschem/gain2.spice

vsupply vdd 0 {vdd}

* reference from the real bias cell, enabled through a kit buffer
venable ensrc 0 {vdd}
xen ensrc 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en pbias bias

* inputs at 0 V through about the blanking path's resistance
vsense sense 0 dc 0 ac 0.5
vreference reference 0 dc 0 ac -0.5
rsense sense xs 1k
rreference reference xr 1k

* trim code and park through kit buffers
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 {vdd}
vt1 t1 0 0
vt0 t0 0 {vdd}
vpark parksrc 0 0
xb4 t4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xb3 t3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xb2 t2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xb1 t1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xb0 t0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbp parksrc 0 0 vdd vdd park sky130_fd_sc_hd__buf_2

xdut vdd 0 pbias xs xr trim4 trim3 trim2 trim1 trim0 park d1 dr frontend

* stage 2 as the load, hold released, flag into a kit inverter
vhold holdsrc 0 0
xbh holdsrc 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xgain2 vdd 0 pbias d1 dr hold zc gain2
xflag zc 0 0 vdd vdd zcb sky130_fd_sc_hd__inv_1
cflag zc 0 20f

* AC current into d1 for its capacitance at 100 MHz, off during the gain run
iprobe 0 d1 dc 0 ac 0

.control
set num_threads=1
save v(d1) v(dr) v(xs) v(xr) v(vdd)
op
let supply = v(vdd)
set level = "$&supply"
ac lin 1 1k 1k
let gain = real((v(d1) - v(dr)) / (v(xs) - v(xr)))
echo "gain1 = $&gain"
set slope = "$&gain"

alter vsense acmag = 0
alter vreference acmag = 0
alter iprobe acmag = 1
set worst = 0
set unbalanced = 0

* Each code is measured with d1 nulled to dr by the input, the level at which the
* stage works near its threshold. Left open, code 31 lifts d1 a few hundred mV above
* dr, where the lvt switches barely conduct at ss_cold and hide the group nets.

* code 0
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
set sense = 0
repeat 8
  alter vsense dc = $sense
  op
  let next = $sense - (v(d1) - v(dr)) / $slope
  set sense = "$&next"
end
alter vsense dc = $sense
op
let offset = abs(v(d1) - v(dr))
set balanced = "$&offset"
ac lin 1 100meg 100meg
let cd1 = imag(1 / v(d1)) / (2 * pi * 100e6) * 1e15
if $balanced < 0.005
  echo "cd1_code0_ff = $&cd1"
else
  set unbalanced = 1
  echo "d1 not balanced at code 0: $balanced V from dr"
end
if cd1 > $worst
  set worst = "$&cd1"
end

* code 13
alter vt4 dc = 0
alter vt3 dc = $level
alter vt2 dc = $level
alter vt1 dc = 0
alter vt0 dc = $level
set sense = 0
repeat 8
  alter vsense dc = $sense
  op
  let next = $sense - (v(d1) - v(dr)) / $slope
  set sense = "$&next"
end
alter vsense dc = $sense
op
let offset = abs(v(d1) - v(dr))
set balanced = "$&offset"
ac lin 1 100meg 100meg
let cd1 = imag(1 / v(d1)) / (2 * pi * 100e6) * 1e15
if $balanced < 0.005
  echo "cd1_code13_ff = $&cd1"
else
  set unbalanced = 1
  echo "d1 not balanced at code 13: $balanced V from dr"
end
if cd1 > $worst
  set worst = "$&cd1"
end

* code 31
alter vt4 dc = $level
alter vt3 dc = $level
alter vt2 dc = $level
alter vt1 dc = $level
alter vt0 dc = $level
set sense = 0
repeat 8
  alter vsense dc = $sense
  op
  let next = $sense - (v(d1) - v(dr)) / $slope
  set sense = "$&next"
end
alter vsense dc = $sense
op
let offset = abs(v(d1) - v(dr))
set balanced = "$&offset"
ac lin 1 100meg 100meg
let cd1 = imag(1 / v(d1)) / (2 * pi * 100e6) * 1e15
if $balanced < 0.005
  echo "cd1_code31_ff = $&cd1"
else
  set unbalanced = 1
  echo "d1 not balanced at code 31: $balanced V from dr"
end
if cd1 > $worst
  set worst = "$&cd1"
end

if $unbalanced = 0
  echo "cd1_max_ff = $worst"
end
.endc
.end
