bias_mirror dc figures
vdda vdda 0 {vdd}
vbench bench 0 3.3
iref bench iref 10u
xbias vdda 0 iref pb pc nb vx bias_mirror

* test units on their own supply, so that idd_ua is the block's alone
vunit unit_supply 0 {vdd}
vpbout pb_out 0 0.8
xpbunit pb_unit_drain pb unit_supply unit_supply sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpcunit pb_out pc pb_unit_drain unit_supply sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
vnbout nb_out 0 0.8
xnbunit nb_out nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pb unit output over its whole range
.dc vpbout 0.3 {vdd - 0.75} 0.01

.control
run
meas dc pb_current find i(vpbout) at=0.8
meas dc nb_current find i(vnbout) at=0.8
meas dc vx_level find v(vx) at=0.8
meas dc supply_current find i(vdda) at=0.8
let pb_unit = pb_current*1e6
let pb_error = (pb_current/1.25e-6 - 1)*100
let nb_unit = -nb_current*1e6
let idd = -supply_current*1e6
let sweep_error = (i(vpbout)/1.25e-6 - 1)*100
let error_low = vecmin(sweep_error)
let error_high = vecmax(sweep_error)
echo "pb_unit_ua = $&pb_unit"
echo "pb_error_pct = $&pb_error"
echo "pb_error_low_pct = $&error_low"
echo "pb_error_high_pct = $&error_high"
echo "nb_unit_ua = $&nb_unit"
echo "vx_v = $&vx_level"
echo "idd_ua = $&idd"
.endc
.end
