* elvasi second-order switched-current sigma-delta modulator
.subckt modulator vdda vddd vss inp inn iref clk trim0 trim1 trim2 trim3 trim4 dout

xbias vdda vss iref pb pc nb vx bias_mirror
xphase vddd vss clk p1 p2 p1a p2a p1i p2i p1a_n p2a_n phase_generator

xint1 vdda vss inp inn copyp copyn sump sumn p1 p2 p1a p2a p1a_n p2a_n p1i p2i pb pc nb vx integrator1
xint2 vdda vss copyp copyn readp readn dac2p dac2n p1 p2 p1a p2a p1a_n p2a_n p1i p2i pb pc vx integrator2
xcmp vdda vddd vss readp readn p2 p2a dout doutb nb comparator
xdac vdda vss pb pc dout doutb sump sumn dac2p dac2n feedback_dac
xtrim vdda vss nb trim0 trim1 trim2 trim3 trim4 sump sumn trim_dac

* wire
cwc1 copyp vss 20f
cwc2 copyn vss 20f
cwr1 readp vss 20f
cwr2 readn vss 20f
cwd dout vss 10f
.ends
