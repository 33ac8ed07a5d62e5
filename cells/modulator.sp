* elvasi second-order switched-current sigma-delta modulator
.subckt modulator vdda vddd vss inp inn iref clk trim0 trim1 trim2 trim3 trim4 dout

xbias vdda vss iref pb pc nb vx bias_mirror
xphase vddd vss clk p1 p2 p1a p2a p1i p2i p1a_n p2a_n phase_generator

xint1 vdda vss inp inn copyp copyn sump sumn p1 p2 p1a p2a p1a_n p2a_n p1i p2i pb pc nb vx integrator1
xint2 vdda vss copyp copyn readp readn dac2p dac2n p1 p2 p1a p2a p1a_n p2a_n p1i p2i pb pc vx integrator2
xcmp vdda vddd vss readp readn p2 p2a dout doutb nb comparator
xdac vdda vss pb pc dout doutb sump sumn dac2p dac2n feedback_dac
xtrim vdda vss nb trim0 trim1 trim2 trim3 trim4 sump sumn trim_dac

* wire between the blocks at 0.6 fF/um, as the first drawing of the first integrator extracted
* its np and nn (177 and 200 fF over at least 287 um of channel): about 100 um from the first
* integrator to the second and from the comparator to the dac and the pin, and about 50 um from
* the second integrator's copy to the comparator placed beside it
cwc1 copyp vss 60f
cwc2 copyn vss 60f
cwr1 readp vss 30f
cwr2 readn vss 30f
cwd dout vss 60f
.ends
