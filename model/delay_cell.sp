* bunzcd converter record: delivery timer delay cell at -40, 27 and 85 C
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* start edge through a kit buffer
vsupply vdd 0 dc 1.8
vstart startsrc 0 pwl(0 0 1u 0 1.002u 1.8)
xdriver startsrc 0 0 vdd vdd start sky130_fd_sc_hd__buf_2

* 1.25 Mohm of res_high_po into 5 pF of MIM, about 4 us to the inverter's trip
xtimer start ramp 0 sky130_fd_pr__res_high_po_0p69 l=2700
xhold ramp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xsense ramp 0 0 vdd vdd done sky130_fd_sc_hd__inv_1
xoutput done 0 0 vdd vdd donebar sky130_fd_sc_hd__inv_1
cwire donebar 0 5f

.control
set num_threads=1
foreach celsius -40 27 85
  option temp=$celsius
  tran 2n 12u 0 20n
  meas tran delay trig v(start) val=0.9 rise=1 targ v(donebar) val=0.9 rise=1
  echo "delay_$celsius = $&delay"
  destroy all
end
.endc
.end
