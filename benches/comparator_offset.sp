comparator offset testbench

.param lead_ua=8 trial_ua=0 common_ua=5

vsupply_a vdda 0 {vdd}
vsupply_d vddd 0 {vddd}

* nb from the bias mirror, on a supply of its own so that only the comparator draws from vdda
vsupply_bias bias_supply 0 {vdd}
ireference bias_supply iref 10u
xbias bias_supply 0 iref pb pc nb vx bias_mirror

* phases, two periods. p2 and p2a fall in 0.1 ns, and p2a's 10 % point leads p2's 90 % point by
* 2.92 ns. this is the shortest integration that the phase_advance row allows, and it gives a larger
* offset than the nominal testbench's 1 ns ramps.
vp2 p2 0 pwl(0 0 10n 0 11n {vddd} 480n {vddd} 480.1n 0 976.6n 0) r=0
vp2a p2a 0 pwl(0 0 10n 0 11n {vddd} 477n {vddd} 477.1n 0 976.6n 0) r=0

* input in ua, a leading step that sets the previous decision, then the trial
vdiff diff 0 pwl(0 {lead_ua} 700n {lead_ua} 710n {trial_ua})
vcommon common 0 {common_ua}
bref_inp 0 mirror_inp i = 1u*(v(common) + 0.5*v(diff))
bref_inn 0 mirror_inn i = 1u*(v(common) - 0.5*v(diff))

* cascoded sinks in place of the integrator copies
icascode 0 cascode 5u
xcascode_bias cascode cascode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_top_inp mirror_inp cascode replica_middle_inp 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xreplica_inp replica_middle_inp mirror_inp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink_top_inp sink_inp cascode sink_middle_inp 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink_inp sink_middle_inp mirror_inp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xconnect_inp sink_inp p2 probe_inp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_inp inp 0 30f $ read wire, as cells/modulator.sp estimates it
xreplica_top_inn mirror_inn cascode replica_middle_inn 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xreplica_inn replica_middle_inn mirror_inn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink_top_inn sink_inn cascode sink_middle_inn 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink_inn sink_middle_inn mirror_inn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xconnect_inn sink_inn p2 probe_inn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_inn inn 0 30f $ read wire, as cells/modulator.sp estimates it

* the sinks mismatch too, so the offset is read from the currents that reach the pins
vprobe_inp inp probe_inp 0
vprobe_inn inn probe_inn 0

xdut vdda vddd 0 inp inn p2 p2a d db nb comparator
cload_d d 0 900f $ dac switch gates and pin
cload_db db 0 850f $ dac switch gates

.save v(d) v(vddd) i(vprobe_inp) i(vprobe_inn)
.options reltol=1e-4 abstol=1e-12

.control
let period = 976.6n
let lead = 8
let steps = 14
let common_list = vector(3)
let common_list[0] = 5
let common_list[1] = 3
let common_list[2] = 7
let lead_list = vector(2)
let lead_list[0] = 8
let lead_list[1] = -8
let trips = vector(6)
let worst = 0
let worst_hysteresis = 0
let lead_high = 0
let decided_high = 0
let actual = 0

* one bisection for each common mode and previous decision
let c = 0
while c lt 3
  let previous = 0
  while previous lt 2
    let lead = lead_list[previous]
    let low = -8
    let high = 8
    let low_seen = 0
    let high_seen = 0
    let low_actual = 0
    let high_actual = 0
    let count = 0
    while count lt steps
      let trial = (low + high)/2
      let common_now = common_list[c]
      alterparam common_ua = $&common_now
      alterparam lead_ua = $&lead
      alterparam trial_ua = $&trial
      reset
      tran 1n 1953.2n

      let half = v(vddd)[0]/2
      let m_lead = -10
      let m_d = -10
      let m_inp = -1
      let m_inn = -1
      meas tran m_lead find v(d) at=680.5n
      meas tran m_d find v(d) at=1657.1n
      meas tran m_inp avg i(vprobe_inp) from=1396.6n to=1446.6n
      meas tran m_inn avg i(vprobe_inn) from=1396.6n to=1446.6n
      if (m_lead lt -5) or (m_d lt -5) or (m_inp lt 0) or (m_inn lt 0)
        echo "error: trial not measured"
        quit 1
      end
      let const.lead_high = m_lead gt half
      let const.decided_high = m_d gt half
      let const.actual = (m_inp - m_inn)*1e9
      destroy $curplot

      if lead_high ne (lead gt 0)
        echo "error: leading step not decided"
        quit 1
      end
      if decided_high
        let high = trial
        let high_seen = 1
        let high_actual = actual
      else
        let low = trial
        let low_seen = 1
        let low_actual = actual
      end
      let count = count + 1
    end

    if (low_seen eq 0) or (high_seen eq 0)
      echo "error: offset outside the search range"
      quit 1
    end
    let trips[2*c + previous] = (low_actual + high_actual)/2
    let previous = previous + 1
  end

  let after_high = trips[2*c]
  let after_low = trips[2*c + 1]
  let offset = (after_high + after_low)/2
  let hysteresis = abs(after_high - after_low)
  let common_now = common_list[c]
  echo "common $&common_now ua: after_high_na = $&after_high after_low_na = $&after_low"
  if abs(offset) gt abs(worst)
    let worst = offset
  end
  if hysteresis gt worst_hysteresis
    let worst_hysteresis = hysteresis
  end
  let c = c + 1
end

echo "offset_na = $&worst"
echo "hysteresis_na = $&worst_hysteresis"
.endc
.end
