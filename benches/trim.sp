trim_dac transfer over all codes
vdda vdda 0 {vdd}
vbench bench 0 3.3
iref bench iref 10u
xbias vdda 0 iref pb pc nb vx bias_mirror
xtrim vdda 0 pb pc nb trim0 trim1 trim2 trim3 trim4 outp outn trim_dac
voutp outp 0 0.75
voutn outn 0 0.75

* code index n = code + 16, decoded to two's complement bits at vddd levels
vindex index 0 0
btrim0 trim0 0 v = {vddd} * (floor(v(index) + 0.25) - 2*floor((v(index) + 0.25)/2))
btrim1 trim1 0 v = {vddd} * (floor((v(index) + 0.25)/2) - 2*floor((v(index) + 0.25)/4))
btrim2 trim2 0 v = {vddd} * (floor((v(index) + 0.25)/4) - 2*floor((v(index) + 0.25)/8))
btrim3 trim3 0 v = {vddd} * (floor((v(index) + 0.25)/8) - 2*floor((v(index) + 0.25)/16))
btrim4 trim4 0 v = {vddd} * (1 - floor((v(index) + 0.25)/16))

.control
dc vindex 0 31 1
let out = (i(voutp) - i(voutn))*1e9
let step = out[1,31] - out[0,30]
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
.endc
.end
