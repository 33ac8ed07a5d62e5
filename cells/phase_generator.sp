.subckt phase_generator vddd vss clk p1 p2 p1a p2a p1i p2i p1a_n p2a_n

* clock input
xclock_inv clk vss vss vddd vddd clk_n sky130_fd_sc_hd__inv_1 $ one nor input as load

* nor latch
* each gate is held from the other side's output pin, because a heavier load on p1 or p2 then lengthens the gap instead of closing it
xlatch1 clk_n p2 vss vss vddd vddd latch1 sky130_fd_sc_hd__nor2_1 $ series pull-up gives the slow rise that xlatch_cap1 relies on
xlatch2 clk p1 vss vss vddd vddd latch2 sky130_fd_sc_hd__nor2_1 $ matches xlatch1

* latch loads
* the nor2 series pull-up charges these slowly while its pull-down empties them at once, which lengthens the gap without moving the advance
xlatch_cap1 latch1 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3 $ added 0.5 ns of gap at ff_cold with nominal MIM (1.65 pF ramp version)
xlatch_cap2 latch2 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3 $ matches xlatch_cap1

* phase 1 delay
xslow1 latch1 vss vss vddd vddd ramp1 sky130_fd_sc_hd__clkinvlp_4 $ weak drive, and twice the area of clkinvlp_2 for matching
xramp_cap1 ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=31.5 $ about 1.95 pF, sets 3.6 ns of advance at ff_hot with the low MIM corner and 10.2 ns at ss_cold
xsharp1 ramp1 vss vss vddd vddd late1 sky130_fd_sc_hd__inv_2 $ larger than inv_1 for threshold matching
xlate1 late1 vss vss vddd vddd late1_n sky130_fd_sc_hd__inv_1 $ drives one inv_6

* phase 1 drivers
xdrive1 late1_n vss vss vddd vddd p1 sky130_fd_sc_hd__inv_6 $ 200 fF edges within 0.8 ns at every corner, clkinv_4 falls too slowly
xgate1 latch1 late1 vss vss vddd vddd early1_n sky130_fd_sc_hd__nand2_1 $ minimum, drives one inv_6
xdrive1a early1_n vss vss vddd vddd p1a sky130_fd_sc_hd__inv_6 $ same drive and stage count as p1, so p1a rises just after it
xdrive1a_n p1a vss vss vddd vddd p1a_n sky130_fd_sc_hd__clkinv_4 $ strong rise at the sampling edge, 200 fF edges within 0.85 ns
xdrive2i p1 vss vss vddd vddd p2i sky130_fd_sc_hd__clkinv_4 $ strong rise at the gap, 200 fF edges within 0.85 ns

* phase 2 delay
xslow2 latch2 vss vss vddd vddd ramp2 sky130_fd_sc_hd__clkinvlp_4 $ matches xslow1
xramp_cap2 ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=31.5 $ matches xramp_cap1
xsharp2 ramp2 vss vss vddd vddd late2 sky130_fd_sc_hd__inv_2 $ matches xsharp1
xlate2 late2 vss vss vddd vddd late2_n sky130_fd_sc_hd__inv_1 $ matches xlate1

* phase 2 drivers
xdrive2 late2_n vss vss vddd vddd p2 sky130_fd_sc_hd__inv_6 $ matches xdrive1
xgate2 latch2 late2 vss vss vddd vddd early2_n sky130_fd_sc_hd__nand2_1 $ matches xgate1
xdrive2a early2_n vss vss vddd vddd p2a sky130_fd_sc_hd__inv_6 $ matches xdrive1a
xdrive2a_n p2a vss vss vddd vddd p2a_n sky130_fd_sc_hd__clkinv_4 $ matches xdrive1a_n
xdrive1i p2 vss vss vddd vddd p1i sky130_fd_sc_hd__clkinv_4 $ matches xdrive2i
.ends
