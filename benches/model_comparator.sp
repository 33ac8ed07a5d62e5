* the comparator alone on a staircase around center, for the model's comparator offset:
* center + stair x (-9 up to +9) in periods 2 to 20, changed in p1, on 5 ua of common mode. it runs
* twice, coarse around 0 and fine around the coarse flip; only parameters change between the two,
* so a mismatch sample draws the same devices in both
* parameters: period, center, stair

vsupa vdda 0 {vdd}
vsupd vddd 0 {vddd}
vsupr refsupply 0 {vdd}
iref refsupply iref 10u
xbias vdda 0 iref pb pc nb vx bias_mirror

vclk clkraw 0 pulse(0 {vddd} 10n 1n 1n {0.5*period-1n} {period})
xclk clkraw 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
xphase vddd 0 clk p1 p2 p1a p2a p1i p2i p1a_n p2a_n phase_generator

vstair step 0 pwl(0 -9
+ {10n+3*period+50n} -9 {11n+3*period+50n} -8
+ {10n+4*period+50n} -8 {11n+4*period+50n} -7
+ {10n+5*period+50n} -7 {11n+5*period+50n} -6
+ {10n+6*period+50n} -6 {11n+6*period+50n} -5
+ {10n+7*period+50n} -5 {11n+7*period+50n} -4
+ {10n+8*period+50n} -4 {11n+8*period+50n} -3
+ {10n+9*period+50n} -3 {11n+9*period+50n} -2
+ {10n+10*period+50n} -2 {11n+10*period+50n} -1
+ {10n+11*period+50n} -1 {11n+11*period+50n} 0
+ {10n+12*period+50n} 0 {11n+12*period+50n} 1
+ {10n+13*period+50n} 1 {11n+13*period+50n} 2
+ {10n+14*period+50n} 2 {11n+14*period+50n} 3
+ {10n+15*period+50n} 3 {11n+15*period+50n} 4
+ {10n+16*period+50n} 4 {11n+16*period+50n} 5
+ {10n+17*period+50n} 5 {11n+17*period+50n} 6
+ {10n+18*period+50n} 6 {11n+18*period+50n} 7
+ {10n+19*period+50n} 7 {11n+19*period+50n} 8
+ {10n+20*period+50n} 8 {11n+20*period+50n} 9)
bref_cmpp 0 mirror_cmpp i = 5u + 0.5*(center + stair*v(step))
bref_cmpn 0 mirror_cmpn i = 5u - 0.5*(center + stair*v(step))
icascode 0 cascode 5u
xcascode_bias cascode cascode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_top_p mirror_cmpp cascode mirror_mid_p 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmirror_p mirror_mid_p mirror_cmpp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink_top_p sink_cmpp cascode sink_mid_p 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink_p sink_mid_p mirror_cmpp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xconnect_p sink_cmpp p2 cmpp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_top_n mirror_cmpn cascode mirror_mid_n 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmirror_n mirror_mid_n mirror_cmpn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink_top_n sink_cmpn cascode sink_mid_n 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink_n sink_mid_n mirror_cmpn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xconnect_n sink_cmpn p2 cmpn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwcmpp cmpp 0 30f
cwcmpn cmpn 0 30f
xcmp vdda vddd 0 cmpp cmpn p2 p2a cmpd cmpdb nb comparator
cload_d cmpd 0 900f
cload_db cmpdb 0 850f
