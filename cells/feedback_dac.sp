.subckt feedback_dac vdda vss pb pc d db out1p out1n out2p out2n

* 12.5 ua source
xsource1_0 tap1_0 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xsource1_1 tap1_1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xsource1_2 tap1_2 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xsource1_3 tap1_3 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xsource1_4 tap1_4 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xsource1_5 tap1_5 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xsource1_6 tap1_6 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xsource1_7 tap1_7 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xsource1_8 tap1_8 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xsource1_9 tap1_9 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xcascode1_0 steer1 pc tap1_0 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc unit
xcascode1_1 steer1 pc tap1_1 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc unit
xcascode1_2 steer1 pc tap1_2 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc unit
xcascode1_3 steer1 pc tap1_3 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc unit
xcascode1_4 steer1 pc tap1_4 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc unit
xcascode1_5 steer1 pc tap1_5 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc unit
xcascode1_6 steer1 pc tap1_6 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc unit
xcascode1_7 steer1 pc tap1_7 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc unit
xcascode1_8 steer1 pc tap1_8 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc unit
xcascode1_9 steer1 pc tap1_9 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc unit

* 12.5 ua steering
xswitch1n steer1 d out1n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ passes the level with the output at 0.85 V at ss_cold, where the integrator nodes stay
xswitch1p steer1 db out1p vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32

* 6.25 ua source
xsource2_0 tap2_0 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xsource2_1 tap2_1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xsource2_2 tap2_2 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xsource2_3 tap2_3 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xsource2_4 tap2_4 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xcascode2_0 steer2 pc tap2_0 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc unit
xcascode2_1 steer2 pc tap2_1 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc unit
xcascode2_2 steer2 pc tap2_2 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc unit
xcascode2_3 steer2 pc tap2_3 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc unit
xcascode2_4 steer2 pc tap2_4 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc unit

* 6.25 ua steering
xswitch2n steer2 d out2n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xswitch2p steer2 db out2p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16

* decoupling
xdecap_pc pc vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf, the steer nodes kick pc through the cascodes
.ends
