first integrator noise estimate from .noise
* in-band noise of the steered paths, and the wideband noise held on the memory gates of cell a;
* the post script folds and adds them

vsupa vdda 0 {vdd}
vsupd vddd 0 {vddd}
vsupr refsupply 0 {vdd}
iref refsupply iref 10u
xbias vdda 0 iref pb pc nb vx bias_mirror

* input stages as a pair on one bias mirror, so noise of the shared lines cancels as in the loop
isrca 0 pina 0 ac 1
rsrca pina 0 1meg
csrca pina 0 2p
xina vdda 0 pina outa gatea gatea pb nb vx input_stage
vproba outa inputnode 0
rsrcb pinb 0 1meg
csrcb pinb 0 2p
xinb vdda 0 pinb outb gateb gateb pb nb vx input_stage
vprobb outb inputnode 0
vinputnode inputnode 0 0.7
hreada reada 0 vproba 1
hreadb readb 0 vprobb 1

* 12.5 uA dac level on the bias mirror
vdacd dacd 0 0
vdacdb dacdb 0 {vddd}
xdac vdda 0 pb pc dacd dacdb d1p d1n d2p d2n feedback_dac
vprobd d1p dacnode 0
vdacnode dacnode 0 0.7
vdacnode1 d1n 0 0.7
vdacnode2 d2p 0 0.7
vdacnode3 d2n 0 0.7
hreadd readd 0 vprobd 1

* the same level on noiseless copies of pb and pc, for the lines' share
vpbquiet pbquiet 0 0
vpcquiet pcquiet 0 0
xdacquiet vdda 0 pbquiet pcquiet dacd dacdb q1p q1n q2p q2n feedback_dac
vprobq q1p quietnode 0
vquietnode quietnode 0 0.7
vquietnode1 q1n 0 0.7
vquietnode2 q2p 0 0.7
vquietnode3 q2n 0 0.7
hreadq readq 0 vprobq 1

* trim dac at code 0, both outputs read
xtrimread vdda 0 nb 0 0 0 0 0 t1p t1n trim_dac
vprobtp t1p trimnode 0
vprobtn t1n trimnode 0
vtrimnode trimnode 0 0.7
hreadtp readtp 0 vprobtp 1
hreadtn readtn 0 vprobtn 1

* the first integrator held in p1: cell a samples, cell b holds, the input goes straight;
* both cells sample in the first operating point, which sets cell b's held gate voltage
isrcp 0 inp 0 ac 1
rsrcp inp 0 1meg
csrcp inp 0 2p
isrcn 0 inn 0
rsrcn inn 0 1meg
csrcn inn 0 2p
vp1 p1 0 {vddd}
vp1a p1a 0 {vddd}
vp1an p1a_n 0 0
vp1i p1i 0 {vddd}
vp2 p2 0 0
vp2a p2a 0 {vddd}
vp2an p2a_n 0 0
vp2i p2i 0 0
xint1 vdda 0 inp inn copyp copyn sump sumn p1 p2 p1a p2a p1a_n p2a_n p1i p2i pb pc nb vx integrator1
xint2 vdda 0 copyp copyn readp readn dac2p dac2n p1 p2 p1a p2a p1a_n p2a_n p1i p2i pb pc vx integrator2
vreadp readp 0 0.8
vreadn readn 0 0.8
xdac1 vdda 0 pb pc dacd dacdb sump sumn dac2p dac2n feedback_dac
xtrim vdda 0 nb 0 0 0 0 0 sump sumn trim_dac
* cell b's gates are held at their sampled value by noiseless sources, joined once it is known
vholdp holdp 0 0
vholdn holdn 0 0
rholdp xint1.gbp holdp 1e12
rholdn xint1.gbn holdn 1e12

.control
set wr_singlescale
op
let vd = v(vddd)
let holdp = v(xint1.gbp)
let holdn = v(xint1.gbn)
let pbnow = v(pb)
let pcnow = v(pc)
set vdv = $&vd
set holdpv = $&holdp
set holdnv = $&holdn
set pbv = $&pbnow
set pcv = $&pcnow
alter vp2a dc = 0
alter vp2an dc = $vdv
alter vholdp dc = $holdpv
alter vholdn dc = $holdnv
alter rholdp = 1e-3
alter rholdn = 1e-3
alter vpbquiet dc = $pbv
alter vpcquiet dc = $pcv
op
let idq = i(vprobq)
let idd = i(vprobd)
echo "noise_dac_ua = $&idd" > noise_levels.txt
echo "noise_quiet_dac_ua = $&idq" >> noise_levels.txt
let pbstep = v(pbquiet) - v(pb)
let pcstep = v(pcquiet) - v(pc)
echo "noise_quiet_pb_v = $&pbstep" >> noise_levels.txt
echo "noise_quiet_pc_v = $&pcstep" >> noise_levels.txt

* differential gate voltage of cell a per unit of input current
ac lin 1 10 10
let gate_ohm = mag(v(xint1.gap) - v(xint1.gan))
echo "noise_gate_ohm = $&gate_ohm" >> noise_levels.txt

* each noise run leaves its integrated plot current, so step back to the spectrum
noise v(reada, readb) isrca dec 20 1 3k
setplot previous
wrdata noise_input.dat inoise_spectrum
noise v(readd) isrca dec 20 1 3k
setplot previous
wrdata noise_dac.dat onoise_spectrum
noise v(readq) isrca dec 20 1 3k
setplot previous
wrdata noise_dac_quiet.dat onoise_spectrum
noise v(readtp, readtn) isrca dec 20 1 3k
setplot previous
wrdata noise_trim.dat onoise_spectrum
noise v(xint1.gap, xint1.gan) isrcp dec 20 1 10g 1
setplot previous
wrdata noise_gate.dat onoise_spectrum
set filetype=binary
write noise_devices.raw
.endc
.end
