* regulated common-gate input, one pin held at vx
.subckt input_stage vdda vss pin out gate drive pb nb vx

* common gate
xg out gate pin vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* wide for a low vdsat between the pin at vx and the memory node

* pin bias, six nb units
xb1 pin nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 7.5 uA, above the 5 uA a pin at full scale plus the source resistor's share; large, since their
* flicker noise and mismatch reach the input directly
xb2 pin nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3 pin nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb4 pin nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb5 pin nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb6 pin nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pin amplifier
xt tail pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* one pb unit, 1.25 uA tail keeps the loop crossover below the pin pole
xr mirror vx tail tail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pmos pair with bulk on its source, inputs near 0.3 V
xf drive pin tail tail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo drive mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc drive vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 0.5 pF dominant pole, the 2 pF source capacitance sits inside the loop

.ends
