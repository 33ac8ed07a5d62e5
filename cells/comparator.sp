.subckt comparator vdda vddd vss inp inn p2 p2a d db

* latch on the inputs
xcross_low_inp inp inn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ w/l of 4 sets inputs near 0.7 v, four times the area of w=2 l=0.5 halves their offset
xcross_low_inn inn inp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ w/l of 4 sets inputs near 0.7 v, four times the area of w=2 l=0.5 halves their offset
xcross_high_inp inp inn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only keeps the decision; l=2 loads the inputs less than l=4
xcross_high_inn inn inp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only keeps the decision; l=2 loads the inputs less than l=4
xequalize inp p2a inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outweighs the latch gm at ss_cold

* tracking sources
xsource_inp_0 inp bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of four times the area of w=1 l=1, 10.8 to 14.9 ua a side
xsource_inp_1 inp bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of four times the area of w=1 l=1, 10.8 to 14.9 ua a side
xsource_inp_2 inp bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of four times the area of w=1 l=1, 10.8 to 14.9 ua a side
xsource_inp_3 inp bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of four times the area of w=1 l=1, 10.8 to 14.9 ua a side
xsource_inp_4 inp bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of four times the area of w=1 l=1, 10.8 to 14.9 ua a side
xsource_inn_0 inn bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of four times the area of w=1 l=1, 10.8 to 14.9 ua a side
xsource_inn_1 inn bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of four times the area of w=1 l=1, 10.8 to 14.9 ua a side
xsource_inn_2 inn bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of four times the area of w=1 l=1, 10.8 to 14.9 ua a side
xsource_inn_3 inn bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of four times the area of w=1 l=1, 10.8 to 14.9 ua a side
xsource_inn_4 inn bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of four times the area of w=1 l=1, 10.8 to 14.9 ua a side
xbias_diode bias_gate bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit as the sources
xbias_switch bias_gate bias_on bias_load vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small kick on bias_gate
xbias_load bias_load vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode, 2.2 to 3.0 ua
xbias_off bias_gate bias_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* bias_load rests at vss between phases, and sharing its charge pulls bias_gate close to its
* working level as p2 rises. with the first source sizes and no capacitor the inputs stayed
* below 0.5 v for 15 to 21 ns into p2.
xbias_kick bias_load vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 400 ff, scaled with the source gates

* release when p2 falls
xrelease_p release p2 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small
xrelease_n release p2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small

* decision gates
xset_pa set_n release vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small
xset_pb set_n inn vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up, trips near 1.2 v
xset_nb set_n inn set_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, ignores the equalized level
xset_na set_stack release vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small
xreset_pa reset_n release vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small
xreset_pb reset_n inp vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up, trips near 1.2 v
xreset_nb reset_n inp reset_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, ignores the equalized level
xreset_na reset_stack release vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small
xresolved_pa resolved set_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small
xresolved_pb resolved reset_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small
xresolved_nb resolved reset_n resolved_stack vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small
xresolved_na resolved_stack set_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small
* sources stay on after p2 falls until one side has won
xbias_pa bias_on release vddd vddd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small
xbias_pb bias_on resolved vddd vddd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small
xbias_nb bias_on resolved bias_stack vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small
xbias_na bias_stack release vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small

* output latch
* each side switches off only after the other side's output has risen, so d and db
* overlap high and the dac switches are never both open.
xhold_d_pa d_latch set_n vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one inverter
xhold_d_pb d_latch db_late vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one inverter
xhold_d_nb d_latch db_late hold_d_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one inverter
xhold_d_na hold_d_stack set_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one inverter
xhold_db_pa db_latch reset_n vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one inverter
xhold_db_pb db_latch d_late vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one inverter
xhold_db_nb db_latch d_late hold_db_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one inverter
xhold_db_na hold_db_stack reset_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one inverter
xdelay_d1_p d_early d vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the overlap
xdelay_d1_n d_early d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the overlap
xdelay_d2_p d_late d_early vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the overlap
xdelay_d2_n d_late d_early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the overlap
xdelay_db1_p db_early db vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the overlap
xdelay_db1_n db_early db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the overlap
xdelay_db2_p db_late db_early vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the overlap
xdelay_db2_n db_late db_early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the overlap

* drivers
xdrive_d1_p d_middle d_latch vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fan-out of four
xdrive_d1_n d_middle d_latch vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fan-out of four
xdrive_d2_p d d_middle vddd vddd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 0.9 pf of dac switch gates and pin
xdrive_d2_n d d_middle vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.9 pf of dac switch gates and pin
xdrive_db1_p db_middle db_latch vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fan-out of four
xdrive_db1_n db_middle db_latch vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fan-out of four
xdrive_db2_p db db_middle vddd vddd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 0.85 pf of dac switch gates
xdrive_db2_n db db_middle vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.85 pf of dac switch gates
.ends
