* block characterisation for the model: both integrators driven apart with the dac toggling,
* sharing one bias mirror and phase generator; the comparator has a deck of its own,
* benches/model_comparator.sp
* parameters: period, drive1, drive2

vsupa vdda 0 {vdd}
vsupd vddd 0 {vddd}
vsupr refsupply 0 {vdd}
iref refsupply iref 10u
xbias vdda 0 iref pb pc nb vx bias_mirror

vclk clkraw 0 pulse(0 {vddd} 10n 1n 1n {0.5*period-1n} {period})
xclk clkraw 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
xphase vddd 0 clk p1 p2 p1a p2a p1i p2i p1a_n p2a_n phase_generator

* dac state toggles every period in the gap before p1, so its level cancels over two periods
vd d 0 pulse(0 {vddd} 12n 1n 1n {period-1n} {2*period})
vdb db 0 pulse({vddd} 0 13n 1n 1n {period-3n} {2*period})
xdac vdda 0 pb pc d db sump sumn dac2p dac2n feedback_dac

* first integrator from norton sources: +drive1 in periods 2 and 3, -drive1 in 7 to 10
isrcp 0 inp pwl(0 0 {10n+2*period} 0 {11n+2*period} {drive1/2} {10n+4*period} {drive1/2} {11n+4*period} 0
+ {10n+7*period} 0 {11n+7*period} {-drive1/2} {10n+11*period} {-drive1/2} {11n+11*period} 0)
isrcn 0 inn pwl(0 0 {10n+2*period} 0 {11n+2*period} {-drive1/2} {10n+4*period} {-drive1/2} {11n+4*period} 0
+ {10n+7*period} 0 {11n+7*period} {drive1/2} {10n+11*period} {drive1/2} {11n+11*period} 0)
rsrcp inp 0 1meg
csrcp inp 0 2p
rsrcn inn 0 1meg
csrcn inn 0 2p
xint1 vdda 0 inp inn copyp copyn sump sumn p1 p2 p1a p2a p1a_n p2a_n p1i p2i pb pc nb vx integrator1
vcopyp copyp 0 0.7
vcopyn copyn 0 0.7
xtrim vdda 0 nb 0 0 0 0 0 sump sumn trim_dac

* one memory finger on each gate of cell b, drain at vx as the memory drains are
ereplica replica_drain 0 vx 0 1
vrepbp repbp replica_drain 0
xrepbp repbp xint1.gbp 0 0 sky130_fd_pr__nfet_01v8 w=1.875 l=1 ad=0.544 as=0.544 pd=4.33 ps=4.33
vrepbn repbn replica_drain 0
xrepbn repbn xint1.gbn 0 0 sky130_fd_pr__nfet_01v8 w=1.875 l=1 ad=0.544 as=0.544 pd=4.33 ps=4.33

* second integrator from switched sinks, as the first integrator's copy drives it: 6.9 ua a side
* of common mode, +drive2 in periods 2 and 3, -drive2 in 7 to 10, into the nodes in p1 only
isinkp sinkp 0 pwl(0 6.875u {10n+2*period} 6.875u {11n+2*period} {6.875u+drive2/2} {10n+4*period} {6.875u+drive2/2} {11n+4*period} 6.875u
+ {10n+7*period} 6.875u {11n+7*period} {6.875u-drive2/2} {10n+11*period} {6.875u-drive2/2} {11n+11*period} 6.875u)
isinkn sinkn 0 pwl(0 6.875u {10n+2*period} 6.875u {11n+2*period} {6.875u-drive2/2} {10n+4*period} {6.875u-drive2/2} {11n+4*period} 6.875u
+ {10n+7*period} 6.875u {11n+7*period} {6.875u+drive2/2} {10n+11*period} {6.875u+drive2/2} {11n+11*period} 6.875u)
xsinkp int2p p1 sinkp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn int2n p1 sinkn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdumpp vdda p2i sinkp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdumpn vdda p2i sinkn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwint2p int2p 0 20f
cwint2n int2n 0 20f
xint2 vdda 0 int2p int2n readp readn dac2p dac2n p1 p2 p1a p2a p1a_n p2a_n p1i p2i pb pc vx integrator2
vreadp readp 0 0.8
vreadn readn 0 0.8
