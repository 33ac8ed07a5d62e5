* first integrator with the trim dac, for the offset and gain benches
* parameters: trim_code, input_ua

vsupa vdda 0 {vdd}
vsupd vddd 0 {vddd}
vsupr refsupply 0 {vdd}
iref refsupply iref 10u
xbias vdda 0 iref pb pc nb vx bias_mirror

vclk clkraw 0 pulse(0 {vddd} 10n 1n 1n {0.5/1.024meg-1n} {1/1.024meg})
xclk clkraw 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
xphase vddd 0 clk p1 p2 p1a p2a p1i p2i p1a_n p2a_n phase_generator

* norton sources
isrcp 0 inp {input_ua*1u/2}
isrcn 0 inn {-input_ua*1u/2}
rsrcp inp 0 1meg
csrcp inp 0 2p
rsrcn inn 0 1meg
csrcn inn 0 2p

xint1 vdda 0 inp inn copyp copyn sump sumn p1 p2 p1a p2a p1a_n p2a_n p1i p2i pb pc nb vx integrator1
* the second integrator's sampling node, as a probe of the copy of cell b
vcopyp copyp 0 0.7
vcopyn copyn 0 0.7

* dac state toggles every period in the gap before p1, so its level cancels over two periods;
* d and db overlap high for 1 ns at each change, as the comparator's outputs do
vd d 0 pulse(0 {vddd} 12n 1n 1n {1/1.024meg-1n} {2/1.024meg})
vdb db 0 pulse({vddd} 0 13n 1n 1n {1/1.024meg-3n} {2/1.024meg})
xdac vdda 0 pb pc d db sump sumn dac2p dac2n feedback_dac
vdac2p dac2p 0 0.7
vdac2n dac2n 0 0.7

vtrim0 trim0 0 {vddd*(trim_code - 2*floor(trim_code/2))}
vtrim1 trim1 0 {vddd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 trim2 0 {vddd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim3 trim3 0 {vddd*(floor(trim_code/8) - 2*floor(trim_code/16))}
vtrim4 trim4 0 {vddd*(trim_code < 0 ? 1 : 0)}
xtrim vdda 0 nb trim0 trim1 trim2 trim3 trim4 sump sumn trim_dac
