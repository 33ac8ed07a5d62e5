feedback dac testbench

vsupply_a vdda 0 {vdd}
vsupply_d vddd 0 {vddd}

* pb and pc from 10 ua into eight units
ireference pb 0 10u
xreplica_0 replica_tap_0 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreplica_1 replica_tap_1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreplica_2 replica_tap_2 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreplica_3 replica_tap_3 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreplica_4 replica_tap_4 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreplica_5 replica_tap_5 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreplica_6 replica_tap_6 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreplica_7 replica_tap_7 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreplica_cascode_0 pb pc replica_tap_0 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreplica_cascode_1 pb pc replica_tap_1 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreplica_cascode_2 pb pc replica_tap_2 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreplica_cascode_3 pb pc replica_tap_3 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreplica_cascode_4 pb pc replica_tap_4 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreplica_cascode_5 pb pc replica_tap_5 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreplica_cascode_6 pb pc replica_tap_6 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreplica_cascode_7 pb pc replica_tap_7 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
icascode pc 0 1.25u
xcascode_bias pc pc vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* d and db overlap high for 1 ns at each change, as the comparator drives them
vd d 0 pwl(0 0
+ 100n 0 101n {vddd}
+ 601n {vddd} 602n 0
+ 1100n 0 1101n {vddd}
+ 1601n {vddd} 1602n 0
+ 2100n 0 2101n {vddd}
+ 2601n {vddd} 2602n 0
+ 3100n 0 3101n {vddd}
+ 3601n {vddd} 3602n 0)
vdb db 0 pwl(0 {vddd}
+ 101n {vddd} 102n 0
+ 600n 0 601n {vddd}
+ 1101n {vddd} 1102n 0
+ 1600n 0 1601n {vddd}
+ 2101n {vddd} 2102n 0
+ 2600n 0 2601n {vddd}
+ 3101n {vddd} 3102n 0
+ 3600n 0 3601n {vddd})

* outputs at the ends of their range, swapped halfway
vhigh high 0 pwl(0 0.85 1850n 0.85 1860n 0.55)
vlow low 0 pwl(0 0.55 1850n 0.55 1860n 0.85)
vout1p out1p high 0
vout1n out1n low 0
vout2p out2p high 0
vout2n out2n low 0

xdut vdda 0 pb pc d db out1p out1n out2p out2n feedback_dac

* gear integration, trapezoidal rings after the switch spikes
.options method=gear
.tran 0.05n 4000n

.control
run

let level = v(vddd)[0]
let half = 0.5*level
let worst1 = 12.5u
let worst2 = 6.25u
let settle = 0
compose edge values 100n 600n 1100n 1600n 2100n 2600n 3100n 3600n
let k = 0
while k lt length(edge)
  if k % 2 eq 0
    set sense = rise
    set side = n
  else
    set sense = fall
    set side = p
  end
  let before = edge[k] - 1n
  let finish = edge[k] + 240n
  let m_change = -1
  meas tran m_change when v(d)=$&half $sense=1 from=$&before
  if m_change lt 0
    echo "error: d edge $&k not found"
    quit 1
  end

  * level 1, settled value and last exit from the 0.1 % band
  let m_final = 0
  meas tran m_final find i(vout1$side) at=$&finish
  if m_final le 0
    echo "error: no level 1 current after edge $&k"
    quit 1
  end
  if abs(m_final - 12.5u) gt abs(worst1 - 12.5u)
    let worst1 = m_final
  end
  let band = 0.999*m_final
  let m_lower = -1
  meas tran m_lower when i(vout1$side)=$&band cross=last from=$&before to=$&finish
  if m_lower lt 0
    echo "error: level 1 never reached its band after edge $&k"
    quit 1
  end
  let band = 1.001*m_final
  let m_upper = 0
  meas tran m_upper when i(vout1$side)=$&band cross=last from=$&before to=$&finish
  if m_lower - m_change gt settle
    let settle = m_lower - m_change
  end
  if m_upper - m_change gt settle
    let settle = m_upper - m_change
  end

  * level 2, settled value and last exit from the 0.1 % band
  let m_final = 0
  meas tran m_final find i(vout2$side) at=$&finish
  if m_final le 0
    echo "error: no level 2 current after edge $&k"
    quit 1
  end
  if abs(m_final - 6.25u) gt abs(worst2 - 6.25u)
    let worst2 = m_final
  end
  let band = 0.999*m_final
  let m_lower = -1
  meas tran m_lower when i(vout2$side)=$&band cross=last from=$&before to=$&finish
  if m_lower lt 0
    echo "error: level 2 never reached its band after edge $&k"
    quit 1
  end
  let band = 1.001*m_final
  let m_upper = 0
  meas tran m_upper when i(vout2$side)=$&band cross=last from=$&before to=$&finish
  if m_lower - m_change gt settle
    let settle = m_lower - m_change
  end
  if m_upper - m_change gt settle
    let settle = m_upper - m_change
  end
  let k = k + 1
end

let dac1_ua = worst1*1e6
let dac2_ua = worst2*1e6
let dac_settle_ns = settle*1e9
echo "dac1_ua = $&dac1_ua"
echo "dac2_ua = $&dac2_ua"
echo "dac_settle_ns = $&dac_settle_ns"
.endc
.end
