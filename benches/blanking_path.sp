* bunzcd blanking: sense and replica path resistance near 0 V, the frontend and stage 2 as the load
.include ../build/xschem/bias.spice
.include ../build/xschem/frontend.spice
.include ../build/xschem/gain2.spice

vsupply vdd 0 {vdd}

* en high and blank released through kit buffers
venable ensrc 0 {vdd}
vblank blanksrc 0 0
xen ensrc 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xblank blanksrc 0 0 vdd vdd blank sky130_fd_sc_hd__buf_2

* sw and swgnd held near ground through kit resistors, with a meter on each return
xrswitch sw swdrive 0 sky130_fd_pr__res_high_po_5p73 l=1
xrground swgnd gnddrive 0 sky130_fd_pr__res_high_po_5p73 l=1
vswitch swdrive 0 0
vground gnddrive 0 0

* test current into xs and xr, about 1 uA once vtest steps to 0.2 V
vtest testsrc 0 0
xrtests testsrc xs 0 sky130_fd_pr__res_high_po_0p35 l=180
xrtestr testsrc xr 0 sky130_fd_pr__res_high_po_0p35 l=180

xdut vdd 0 en blank sw swgnd xs xr park hold blanking

* the rest of the detector as the load: bias, frontend at code 01101 parked by the
* cell, stage 2 held by it, flag into a kit inverter
xbias vdd 0 en pbias bias
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 {vdd}
vt1 t1 0 0
vt0 t0 0 {vdd}
xb4 t4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xb3 t3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xb2 t2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xb1 t1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xb0 t0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xfrontend vdd 0 pbias xs xr trim4 trim3 trim2 trim1 trim0 park d1 dr frontend
xgain2 vdd 0 pbias d1 dr hold zc gain2
xflag zc 0 0 vdd vdd zcb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(xs) v(xr) v(sw) v(swgnd) i(vswitch) i(vground)

* Each resistance is the change in drop over the change in the current returned at
* its pin, so the frontend's own bias current through the path drops out.
op
let sensedrop = v(xs) - v(sw)
let replicadrop = v(xr) - v(swgnd)
let sensecurrent = i(vswitch)
let replicacurrent = i(vground)
set sensedrop0 = "$&sensedrop"
set replicadrop0 = "$&replicadrop"
set sensecurrent0 = "$&sensecurrent"
set replicacurrent0 = "$&replicacurrent"

alter vtest dc = 0.2
op
let path = (v(xs) - v(sw) - $sensedrop0) / (i(vswitch) - $sensecurrent0)
let replica = (v(xr) - v(swgnd) - $replicadrop0) / (i(vground) - $replicacurrent0)
let difference = path - replica
let step = (i(vswitch) - $sensecurrent0) * 1e6
echo "test_current_ua = $&step"
echo "path_ohm = $&path"
echo "replica_ohm = $&replica"
echo "path_difference_ohm = $&difference"
.endc
.end
