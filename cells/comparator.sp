.subckt comparator vdda vddd vss inp inn p2 p2a d db nb

* nmos half of the latch, on the inputs
xcross_low_inp inp inn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ w/l of 4 keeps the inputs at 0.59 v with 3 ua at ff_hot, two fingers for a common centroid
xcross_low_inn inn inp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ w/l of 4 keeps the inputs at 0.59 v with 3 ua at ff_hot, two fingers for a common centroid
xequalize inp p2a inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outweighs the latch gm at ss_cold

* pmos half, released when p2 falls
* its mismatch acts only after 3 ns of integration on the inputs, so its short units add little
* offset while their low threshold keeps the regeneration fast at ss_cold.
xcross_high_inp inp inn latch_top vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ short for a low threshold, two fingers for a common centroid
xcross_high_inn inn inp latch_top vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ short for a low threshold, two fingers for a common centroid
xlatch_top latch_top top_gate vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the pair, keeps latch_top within 0.1 v of vdda
* top_gate falls slowly, so the pmos half comes on over about a nanosecond. with a fast switch the
* transfer bench, whose time steps reach 0.7 ns across the p2 edge, flipped 3 of 24 decisions at tt
* and 14 of 58 at ff_hot that a fine-step run decided right.
xtop_p top_gate release vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtop_n top_gate release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow fall of top_gate

* tracking sources, on during p2
xbias_sink bias_gate nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nb unit, 1.25 ua at every corner
xbias_diode bias_gate bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same unit as the sources
xsource_inp_0 track_inp bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ eight units, 10 ua a side, 3 ua left in the latch at 7 ua of common mode
xsource_inp_1 track_inp bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ eight units, 10 ua a side, 3 ua left in the latch at 7 ua of common mode
xsource_inp_2 track_inp bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ eight units, 10 ua a side, 3 ua left in the latch at 7 ua of common mode
xsource_inp_3 track_inp bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ eight units, 10 ua a side, 3 ua left in the latch at 7 ua of common mode
xsource_inp_4 track_inp bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ eight units, 10 ua a side, 3 ua left in the latch at 7 ua of common mode
xsource_inp_5 track_inp bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ eight units, 10 ua a side, 3 ua left in the latch at 7 ua of common mode
xsource_inp_6 track_inp bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ eight units, 10 ua a side, 3 ua left in the latch at 7 ua of common mode
xsource_inp_7 track_inp bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ eight units, 10 ua a side, 3 ua left in the latch at 7 ua of common mode
xsource_inn_0 track_inn bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ eight units, 10 ua a side, 3 ua left in the latch at 7 ua of common mode
xsource_inn_1 track_inn bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ eight units, 10 ua a side, 3 ua left in the latch at 7 ua of common mode
xsource_inn_2 track_inn bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ eight units, 10 ua a side, 3 ua left in the latch at 7 ua of common mode
xsource_inn_3 track_inn bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ eight units, 10 ua a side, 3 ua left in the latch at 7 ua of common mode
xsource_inn_4 track_inn bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ eight units, 10 ua a side, 3 ua left in the latch at 7 ua of common mode
xsource_inn_5 track_inn bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ eight units, 10 ua a side, 3 ua left in the latch at 7 ua of common mode
xsource_inn_6 track_inn bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ eight units, 10 ua a side, 3 ua left in the latch at 7 ua of common mode
xsource_inn_7 track_inn bias_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ eight units, 10 ua a side, 3 ua left in the latch at 7 ua of common mode
* the sources are switched at their drains, so bias_gate takes the kick and nb stays quiet
xtrack_inp track_inp track inp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the copy switch of integrator2
xtrack_inn track_inn track inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the copy switch of integrator2

* release when p2 falls
xrelease_p release p2 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the decision gates and one inverter
xrelease_n release p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the decision gates and one inverter
xtrack_p track release vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the tracking switches, so p2 sees one small inverter
xtrack_n track release vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the tracking switches, so p2 sees one small inverter

* decision gates
* each pull-down ends on the other input, so it needs a difference of one threshold and ignores
* the common mode that the released latch passes through. the release switch keeps set_n and
* reset_n from feeding the inputs while they part before p2 falls, and its middle node is cleared
* while p2a is high, so it holds no charge from the last decision.
xset_pa set_n release vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small
xset_pb set_n inn vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper of the losing side
xset_nb set_n inn set_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the inputs
xset_na set_stack release inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the inputs
xset_clear set_stack p2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xreset_pa reset_n release vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small
xreset_pb reset_n inp vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper of the losing side
xreset_nb reset_n inp reset_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the inputs
xreset_na reset_stack release inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the inputs
xreset_clear reset_stack p2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output latch
* each side switches off only after the other side's output has risen, so d and db
* overlap high and the dac switches are never both open.
xhold_d_pa d_latch set_n vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the first driver stage
xhold_d_pb d_latch db_late vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the first driver stage
xhold_d_nb d_latch db_late hold_d_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the first driver stage
xhold_d_na hold_d_stack set_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the first driver stage
xhold_db_pa db_latch reset_n vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the first driver stage
xhold_db_pb db_latch d_late vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the first driver stage
xhold_db_nb db_latch d_late hold_db_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the first driver stage
xhold_db_na hold_db_stack reset_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the first driver stage
xdelay_d1_p d_early d vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the overlap, 0.35 ns at ff_hot
xdelay_d1_n d_early d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the overlap, 0.35 ns at ff_hot
xdelay_d2_p d_late d_early vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the overlap, 0.35 ns at ff_hot
xdelay_d2_n d_late d_early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the overlap, 0.35 ns at ff_hot
xdelay_db1_p db_early db vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the overlap, 0.35 ns at ff_hot
xdelay_db1_n db_early db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the overlap, 0.35 ns at ff_hot
xdelay_db2_p db_late db_early vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the overlap, 0.35 ns at ff_hot
xdelay_db2_n db_late db_early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the overlap, 0.35 ns at ff_hot

* drivers
xdrive_d1_p d_middle d_latch vddd vddd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fan-out of four
xdrive_d1_n d_middle d_latch vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fan-out of four
xdrive_d2_p d d_middle vddd vddd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 0.9 pf of dac switch gates and pin
xdrive_d2_n d d_middle vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 0.9 pf of dac switch gates and pin
xdrive_db1_p db_middle db_latch vddd vddd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fan-out of four
xdrive_db1_n db_middle db_latch vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fan-out of four
xdrive_db2_p db db_middle vddd vddd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 0.85 pf of dac switch gates
xdrive_db2_n db db_middle vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 0.85 pf of dac switch gates
.ends
