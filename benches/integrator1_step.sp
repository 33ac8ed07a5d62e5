* first integrator stepped to its peak state, for the settling and headroom benches
* the dac is held at d = 0, so every half period adds 12.5 uA of input; cell a samples
* the peak state (+31 uA a side) in p1 of the third period

vsupa vdda 0 {vdd}
vsupd vddd 0 {vddd}
vsupr refsupply 0 {vdd}
iref refsupply iref 10u
xbias vdda 0 iref pb pc nb vx bias_mirror

vclk clkraw 0 pulse(0 {vddd} 10n 1n 1n {0.5/1.024meg-1n} {1/1.024meg})
xclk clkraw 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
xphase vddd 0 clk p1 p2 p1a p2a p1i p2i p1a_n p2a_n phase_generator

* input pins at zero signal
rsrcp inp 0 1meg
csrcp inp 0 2p
rsrcn inn 0 1meg
csrcn inn 0 2p

xint1 vdda 0 inp inn copyp copyn sump sumn p1 p2 p1a p2a p1a_n p2a_n p1i p2i pb pc nb vx integrator1
xint2 vdda 0 copyp copyn readp readn dac2p dac2n p1 p2 p1a p2a p1a_n p2a_n p1i p2i pb pc vx integrator2
vreadp readp 0 0.8
vreadn readn 0 0.8
vd d 0 0
vdb db 0 {vddd}
xdac vdda 0 pb pc d db sump sumn dac2p dac2n feedback_dac
xtrim vdda 0 nb 0 0 0 0 0 sump sumn trim_dac
