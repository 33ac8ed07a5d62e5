trim_dac transfer over all codes
vdda vdda 0 {vdd}
vbench bench 0 3.3
iref bench iref 10u
xbias vdda 0 iref pb pc nb vx bias_mirror
xtrim vdda 0 nb trim0 trim1 trim2 trim3 trim4 outp outn trim_dac

* steering of the first integrator in p1, memory nodes held at 0.75 V
vp1i p1i 0 {vddd}
vp2i p2i 0 0
xhpp outp p1i np 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhnn outn p1i nn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhpn outp p2i nn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhnp outn p2i np 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwsp outp 0 20f
cwsn outn 0 20f
vnp np 0 0.75
vnn nn 0 0.75

* code index n = code + 16, decoded to two's complement bits at vddd levels
vindex index 0 0
btrim0 trim0 0 v = {vddd} * (floor(v(index) + 0.25) - 2*floor((v(index) + 0.25)/2))
btrim1 trim1 0 v = {vddd} * (floor((v(index) + 0.25)/2) - 2*floor((v(index) + 0.25)/4))
btrim2 trim2 0 v = {vddd} * (floor((v(index) + 0.25)/4) - 2*floor((v(index) + 0.25)/8))
btrim3 trim3 0 v = {vddd} * (floor((v(index) + 0.25)/8) - 2*floor((v(index) + 0.25)/16))
btrim4 trim4 0 v = {vddd} * (1 - floor((v(index) + 0.25)/16))

.control
option reltol=1e-5 abstol=1e-14
dc vindex 0 31 1
let out = (i(vnp) - i(vnn))*1e9
let step = out[1,31] - out[0,30]
let index = 0
while index < 31
  let value = step[index]
  echo "trim_step_na = $&value"
  let index = index + 1
end
let step_min = vecmin(step)
let step_max = vecmax(step)
let zero = out[16]
let low = out[0]
let high = out[31]
echo "trim_step_min_na = $&step_min"
echo "trim_step_max_na = $&step_max"
echo "trim_zero_na = $&zero"
echo "trim_full_na = $&low"
echo "trim_full_na = $&high"
print out

* zero code with the memory nodes 0.3 V apart, both ways
alter vnp dc=0.55
alter vnn dc=0.85
dc vindex 0 31 1
let out = (i(vnp) - i(vnn))*1e9
let zero = out[16]
let step = out[1,31] - out[0,30]
let skew_min = vecmin(step)
let skew_max = vecmax(step)
echo "trim_zero_na = $&zero"
echo "trim_skew_step_min_na = $&skew_min"
echo "trim_skew_step_max_na = $&skew_max"
alter vnp dc=0.85
alter vnn dc=0.55
dc vindex 0 31 1
let out = (i(vnp) - i(vnn))*1e9
let zero = out[16]
let step = out[1,31] - out[0,30]
let skew_min = vecmin(step)
let skew_max = vecmax(step)
echo "trim_zero_na = $&zero"
echo "trim_skew_step_min_na = $&skew_min"
echo "trim_skew_step_max_na = $&skew_max"
.endc
.end
