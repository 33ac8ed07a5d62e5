first integrator noise estimate from .noise
* in-band noise of the unsampled input path (input stage and dac), and the wideband noise
* sampled on the memory gates; the post script combines them

vsupa vdda 0 {vdd}
vsupd vddd 0 {vddd}
vsupr refsupply 0 {vdd}
iref refsupply iref 10u
xbias vdda 0 iref pb pc nb vx bias_mirror

* input stage into a node held at a memory gate voltage, output current read by a noiseless probe
isrca 0 pina 0 ac 1
rsrca pina 0 1meg
csrca pina 0 2p
xina vdda 0 pina outa gatea gatea pb nb vx input_stage
vproba outa nodea 0
vnodea nodea 0 0.7
hreada reada 0 vproba 1

* dac level of 12.5 uA, read the same way
vdacd dacd 0 0
vdacdb dacdb 0 {vddd}
xdac vdda 0 pb pc dacd dacdb d1p d1n d2p d2n feedback_dac
vprobd d1p noded 0
vnoded noded 0 0.7
vnoded1 d1n 0 0.7
vnoded2 d2p 0 0.7
vnoded3 d2n 0 0.7
hreadd readd 0 vprobd 1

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
xtrim vdda 0 pb pc nb 0 0 0 0 0 sump sumn trim_dac
* cell b's gates are held at their sampled value by noiseless sources, joined once it is known
vholdp holdp 0 0
vholdn holdn 0 0
rholdp xint1.gbp holdp 1e12
rholdn xint1.gbn holdn 1e12

.control
set wr_singlescale
* each noise run leaves its integrated plot current, so step back to the spectrum
op
let vd = v(vddd)
let holdp = v(xint1.gbp)
let holdn = v(xint1.gbn)
set vdv = $&vd
set holdpv = $&holdp
set holdnv = $&holdn
alter vp2a dc = 0
alter vp2an dc = $vdv
alter vholdp dc = $holdpv
alter vholdn dc = $holdnv
alter rholdp = 1e-3
alter rholdn = 1e-3
op
let gma = @m.xint1.xa.xmp.msky130_fd_pr__nfet_01v8[gm]
let ida = @m.xint1.xa.xmp.msky130_fd_pr__nfet_01v8[id]
let idb = @m.xint1.xb.xmp.msky130_fd_pr__nfet_01v8[id]
echo "noise_gm_a = $&gma" > noise_sampled.txt
echo "noise_id_a = $&ida" >> noise_sampled.txt
echo "noise_id_b = $&idb" >> noise_sampled.txt

noise v(reada) isrca dec 20 1 3k
setplot previous
wrdata noise_input.dat inoise_spectrum
noise v(readd) isrca dec 20 1 3k
setplot previous
wrdata noise_dac.dat onoise_spectrum
noise v(xint1.gap, xint1.gan) isrcp dec 20 1 10g
setplot previous
wrdata noise_gate.dat onoise_spectrum
.endc
.end
