.subckt bias_mirror vdda vss iref pb pc nb vx

* input, self-cascoded
xinputtop0 iref iref input_tap vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ low vgs, input_tap at 0.23 to 0.28 V
xinputtop1 iref iref input_tap vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ low vgs, input_tap at 0.23 to 0.28 V
xinputtop2 iref iref input_tap vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ low vgs, input_tap at 0.23 to 0.28 V
xinputtop3 iref iref input_tap vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ low vgs, input_tap at 0.23 to 0.28 V
xinputtop4 iref iref input_tap vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ low vgs, input_tap at 0.23 to 0.28 V
xinputtop5 iref iref input_tap vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ low vgs, input_tap at 0.23 to 0.28 V
xinputtop6 iref iref input_tap vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ low vgs, input_tap at 0.23 to 0.28 V
xinputtop7 iref iref input_tap vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ low vgs, input_tap at 0.23 to 0.28 V
xinput0 input_tap iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.25 uA, four times the unit area for flicker
xinput1 input_tap iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.25 uA, four times the unit area for flicker
xinput2 input_tap iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.25 uA, four times the unit area for flicker
xinput3 input_tap iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.25 uA, four times the unit area for flicker
xinput4 input_tap iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.25 uA, four times the unit area for flicker
xinput5 input_tap iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.25 uA, four times the unit area for flicker
xinput6 input_tap iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.25 uA, four times the unit area for flicker
xinput7 input_tap iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.25 uA, four times the unit area for flicker

* copy into the pb reference
xcopytop0 pb iref copy_tap vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ as the input leg
xcopytop1 pb iref copy_tap vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ as the input leg
xcopytop2 pb iref copy_tap vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ as the input leg
xcopytop3 pb iref copy_tap vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ as the input leg
xcopytop4 pb iref copy_tap vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ as the input leg
xcopytop5 pb iref copy_tap vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ as the input leg
xcopytop6 pb iref copy_tap vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ as the input leg
xcopytop7 pb iref copy_tap vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ as the input leg
xcopy0 copy_tap iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the input leg
xcopy1 copy_tap iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the input leg
xcopy2 copy_tap iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the input leg
xcopy3 copy_tap iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the input leg
xcopy4 copy_tap iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the input leg
xcopy5 copy_tap iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the input leg
xcopy6 copy_tap iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the input leg
xcopy7 copy_tap iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the input leg

* pb reference
xpbref0 pb_drain0 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xpcref0 pb pc pb_drain0 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc cascode unit
xpbref1 pb_drain1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xpcref1 pb pc pb_drain1 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc cascode unit
xpbref2 pb_drain2 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xpcref2 pb pc pb_drain2 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc cascode unit
xpbref3 pb_drain3 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xpcref3 pb pc pb_drain3 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc cascode unit
xpbref4 pb_drain4 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xpcref4 pb pc pb_drain4 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc cascode unit
xpbref5 pb_drain5 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xpcref5 pb pc pb_drain5 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc cascode unit
xpbref6 pb_drain6 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xpcref6 pb pc pb_drain6 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc cascode unit
xpbref7 pb_drain7 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xpcref7 pb pc pb_drain7 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc cascode unit

* pc
xpcsink pc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ plain copy of an input unit, works with pc at 0.22 V
xpctop pc_tap pc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, 0.29 to 0.38 V across each pb unit
xpcdiode pc pc pc_tap vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of the cascode unit

* nb
xnbsource0 nb_drain0 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xnbcascode0 nb pc nb_drain0 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc cascode unit
xnbsource1 nb_drain1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xnbcascode1 nb pc nb_drain1 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc cascode unit
xnbsource2 nb_drain2 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xnbcascode2 nb pc nb_drain2 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc cascode unit
xnbsource3 nb_drain3 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xnbcascode3 nb pc nb_drain3 vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pc cascode unit
xnbdiode0 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nb unit, w/l of 0.5 for a low vdsat at the pins
xnbdiode1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nb unit, w/l of 0.5 for a low vdsat at the pins
xnbdiode2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nb unit, w/l of 0.5 for a low vdsat at the pins
xnbdiode3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nb unit, w/l of 0.5 for a low vdsat at the pins

* vx
xvxsource vx_gate pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pb unit
xvxdiode vx_gate vx_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dense, length trims the vx level
xvxfollower vdda vx_gate vx vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sparse, weak inversion
xvxsink vx iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ plain copy of an input unit

* decoupling
xpbcap0 pb vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF each
xpbcap1 pb vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF each
xpccap pc vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xnbcap nb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xvxcap0 vx vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF each, the follower sinks only 1.25 uA
xvxcap1 vx vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF each, the follower sinks only 1.25 uA
.ends
