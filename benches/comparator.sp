comparator testbench

vsupply_a vdda 0 {vdd}
vsupply_d vddd 0 {vddd}

* nb from the bias mirror, on a supply of its own so that only the comparator draws from vdda
vsupply_bias bias_supply 0 {vdd}
ireference bias_supply iref 10u
xbias bias_supply 0 iref pb pc nb vx bias_mirror

* phases. p2a falls 3 ns ahead of p2, midpoint to midpoint, so its 10 % point leads p2's 90 %
* point by 2.2 ns, less than the 3 ns that the phase_advance row guarantees.
vp2 p2 0 pwl(0 0 10n 0 11n {vddd} 480n {vddd} 481n 0 976.6n 0) r=0
vp2a p2a 0 pwl(0 0 10n 0 11n {vddd} 477n {vddd} 478n 0 976.6n 0) r=0

* input in ua, one step a period, changed while p2 is low
vdiff diff 0 pwl(0 1
+ 700n 1 710n -8
+ 1676.6n -8 1686.6n 8
+ 2653.2n 8 2663.2n -1
+ 3629.8n -1 3639.8n 1
+ 4606.4n 1 4616.4n -0.2
+ 5583n -0.2 5593n 0.2
+ 6559.6n 0.2 6569.6n -0.05
+ 7536.2n -0.05 7546.2n 0.05
+ 8512.8n 0.05 8522.8n -0.02
+ 9489.4n -0.02 9499.4n 0.02
+ 10466n 0.02 10476n -0.01
+ 11442.6n -0.01 11452.6n 0.01
+ 12419.2n 0.01 12429.2n -0.005
+ 13395.8n -0.005 13405.8n 0.005
+ 14372.4n 0.005 14382.4n -0.002
+ 15349n -0.002 15359n 0.002
+ 16325.6n 0.002 16335.6n -0.02
+ 17302.2n -0.02 17312.2n 0.02
+ 18278.8n 0.02 18288.8n -0.02
+ 19255.4n -0.02 19265.4n 0.02
+ 20232n 0.02 20242n -8
+ 21208.6n -8 21218.6n 8
+ 22185.2n 8 22195.2n -6
+ 23161.8n -6 23171.8n 6)
vcommon common 0 pwl(0 5
+ 16325.6n 5 16335.6n 3
+ 18278.8n 3 18288.8n 7
+ 22185.2n 7 22195.2n 3)
bref_inp 0 mirror_inp i = 1u*(v(common) + 0.5*v(diff))
bref_inn 0 mirror_inn i = 1u*(v(common) - 0.5*v(diff))

* cascoded sinks in place of the integrator copies
icascode 0 cascode 5u
xcascode_bias cascode cascode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_top_inp mirror_inp cascode replica_middle_inp 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xreplica_inp replica_middle_inp mirror_inp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink_top_inp sink_inp cascode sink_middle_inp 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink_inp sink_middle_inp mirror_inp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xconnect_inp sink_inp p2 inp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_inp inp 0 30f $ read wire, as cells/modulator.sp estimates it
xreplica_top_inn mirror_inn cascode replica_middle_inn 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xreplica_inn replica_middle_inn mirror_inn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink_top_inn sink_inn cascode sink_middle_inn 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink_inn sink_middle_inn mirror_inn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xconnect_inn sink_inn p2 inn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_inn inn 0 30f $ read wire, as cells/modulator.sp estimates it

xdut vdda vddd 0 inp inn p2 p2a d db nb comparator
cload_d d 0 900f $ dac switch gates and pin
cload_db db 0 850f $ dac switch gates

.tran 0.1n 24415n

.control
run

* step list in na, inp minus inn, same order as vdiff
compose step values 1000 (-8000) 8000 (-1000) 1000 (-200) 200 (-50) 50 (-20) 20 (-10) 10 (-5) 5 (-2) 2 (-20) 20 (-20) 20 (-8000) 8000 (-6000) 6000
let period = 976.6n
let level = v(vddd)[0]
let half = level/2
let upper = 0.9*level
let lower = 0.1*level

* decisions, sampled 200 ns after p2 falls
let wrong = 0
let idd = 0
let track = level
let k = 1
while k lt length(step)
  let sample = k*period + 680.5n
  let m_d = -10
  meas tran m_d find v(d) at=$&sample
  if m_d lt -5
    echo "error: d not sampled in period $&k"
    quit 1
  end
  let high = m_d gt half
  let want = step[k] gt 0
  if high ne want
    if abs(step[k]) gt wrong
      let wrong = abs(step[k])
    end
  end

  let start = k*period
  let stop = start + period
  let m_idd = 1
  meas tran m_idd avg i(vsupply_a) from=$&start to=$&stop
  if m_idd gt 0
    echo "error: supply not measured in period $&k"
    quit 1
  end
  let supply = 0 - m_idd
  if supply gt idd
    let idd = supply
  end

  * inputs from 10 ns after p2 rises until p2a falls
  let settled = start + 20n
  let release = start + 477n
  let m_low_inp = -10
  let m_low_inn = -10
  meas tran m_low_inp min v(inp) from=$&settled to=$&release
  meas tran m_low_inn min v(inn) from=$&settled to=$&release
  if (m_low_inp lt -5) or (m_low_inn lt -5)
    echo "error: inputs not measured in period $&k"
    quit 1
  end
  if m_low_inp lt track
    let track = m_low_inp
  end
  if m_low_inn lt track
    let track = m_low_inn
  end
  let k = k + 1
end

* smallest step above the largest wrong one
let resolve = 1e9
let k = 1
while k lt length(step)
  if (abs(step[k]) gt wrong) and (abs(step[k]) lt resolve)
    let resolve = abs(step[k])
  end
  let k = k + 1
end
if resolve gt 1e8
  echo "error: no step resolved"
  quit 1
end

* p2 fall to d settled, over the steps of 20 na and more that resolve and change d, and the time
* both outputs stay above 90 % at every change
let floor = 20
if resolve gt floor
  let floor = resolve
end
let decide = 0
let overlap = 1
let k = 1
while k lt length(step)
  let start = k*period + 470n
  let m_before = -10
  meas tran m_before find v(d) at=$&start
  if m_before lt -5
    echo "error: d not sampled in period $&k"
    quit 1
  end
  let change = (m_before gt half) ne (step[k] gt 0)
  if change
    let m_on = -1
    let m_off = -1
    if step[k] gt 0
      meas tran m_on when v(d)=$&upper rise=1 td=$&start
      meas tran m_off when v(db)=$&upper fall=1 td=$&start
    else
      meas tran m_on when v(db)=$&upper rise=1 td=$&start
      meas tran m_off when v(d)=$&upper fall=1 td=$&start
    end
    if (m_on lt 0) or (m_off lt 0)
      echo "error: d and db not measured in period $&k"
      quit 1
    end
    if m_off - m_on lt overlap
      let overlap = m_off - m_on
    end
  end
  if (abs(step[k]) ge floor) and change
    let m_delay = -1
    if step[k] gt 0
      meas tran m_delay trig v(p2) val=$&half fall=1 td=$&start targ v(d) val=$&upper rise=1 td=$&start
    else
      meas tran m_delay trig v(p2) val=$&half fall=1 td=$&start targ v(d) val=$&lower fall=1 td=$&start
    end
    if (m_delay lt 0) or (m_delay gt 100n)
      echo "error: d did not settle in period $&k"
      quit 1
    end
    if m_delay gt decide
      let decide = m_delay
    end
  end
  let k = k + 1
end

if overlap gt 0.5
  echo "error: d never changed"
  quit 1
end

let decide_ns = decide*1e9
let overlap_ns = overlap*1e9
let idd_ua = idd*1e6
echo "resolve_na = $&resolve"
echo "decide_ns = $&decide_ns"
echo "overlap_ns = $&overlap_ns"
echo "idd_ua = $&idd_ua"
echo "track_min_v = $&track"
.endc
.end
