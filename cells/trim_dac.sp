.subckt trim_dac vdda vss pb pc nb trim0 trim1 trim2 trim3 trim4 outp outn

* reference current
xstack0 unit_gate nb stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit, eleven in series give 96 nA
xstack1 stack1 nb stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit, eleven in series give 96 nA
xstack2 stack2 nb stack3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit, eleven in series give 96 nA
xstack3 stack3 nb stack4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit, eleven in series give 96 nA
xstack4 stack4 nb stack5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit, eleven in series give 96 nA
xstack5 stack5 nb stack6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit, eleven in series give 96 nA
xstack6 stack6 nb stack7 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit, eleven in series give 96 nA
xstack7 stack7 nb stack8 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit, eleven in series give 96 nA
xstack8 stack8 nb stack9 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit, eleven in series give 96 nA
xstack9 stack9 nb stack10 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit, eleven in series give 96 nA
xstack10 stack10 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit, eleven in series give 96 nA

* unit gate, eight units as a diode
xdiode0 diode_tap1 unit_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=20 nf=8 ad=1.16 as=1.16 pd=12.64 ps=12.64 $ eight fingers of the unit, four in series, so the gate sits where the units run
xdiode1 diode_tap2 unit_gate diode_tap1 vdda sky130_fd_pr__pfet_01v8 w=4 l=20 nf=8 ad=1.16 as=1.16 pd=12.64 ps=12.64
xdiode2 diode_tap3 unit_gate diode_tap2 vdda sky130_fd_pr__pfet_01v8 w=4 l=20 nf=8 ad=1.16 as=1.16 pd=12.64 ps=12.64
xdiode3 unit_gate unit_gate diode_tap3 vdda sky130_fd_pr__pfet_01v8 w=4 l=20 nf=8 ad=1.16 as=1.16 pd=12.64 ps=12.64

* bits, 1, 2, 4, 8 and 16 units
xbit00 bit0_tap1 unit_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one finger of W=0.5 L=20 per unit, four in series: 40 um2 of gate and 0.23 V of overdrive per unit
xbit01 bit0_tap2 unit_gate bit0_tap1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit02 bit0_tap3 unit_gate bit0_tap2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit03 bit0_drain unit_gate bit0_tap3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit10 bit1_tap1 unit_gate vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ 2 fingers
xbit11 bit1_tap2 unit_gate bit1_tap1 vdda sky130_fd_pr__pfet_01v8 w=1 l=20 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
xbit12 bit1_tap3 unit_gate bit1_tap2 vdda sky130_fd_pr__pfet_01v8 w=1 l=20 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
xbit13 bit1_drain unit_gate bit1_tap3 vdda sky130_fd_pr__pfet_01v8 w=1 l=20 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
xbit20 bit2_tap1 unit_gate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=20 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32 $ 4 fingers
xbit21 bit2_tap2 unit_gate bit2_tap1 vdda sky130_fd_pr__pfet_01v8 w=2 l=20 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
xbit22 bit2_tap3 unit_gate bit2_tap2 vdda sky130_fd_pr__pfet_01v8 w=2 l=20 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
xbit23 bit2_drain unit_gate bit2_tap3 vdda sky130_fd_pr__pfet_01v8 w=2 l=20 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
xbit30 bit3_tap1 unit_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=20 nf=8 ad=1.16 as=1.16 pd=12.64 ps=12.64 $ 8 fingers
xbit31 bit3_tap2 unit_gate bit3_tap1 vdda sky130_fd_pr__pfet_01v8 w=4 l=20 nf=8 ad=1.16 as=1.16 pd=12.64 ps=12.64
xbit32 bit3_tap3 unit_gate bit3_tap2 vdda sky130_fd_pr__pfet_01v8 w=4 l=20 nf=8 ad=1.16 as=1.16 pd=12.64 ps=12.64
xbit33 bit3_drain unit_gate bit3_tap3 vdda sky130_fd_pr__pfet_01v8 w=4 l=20 nf=8 ad=1.16 as=1.16 pd=12.64 ps=12.64
xbit40 bit4_tap1 unit_gate vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=20 nf=16 ad=2.32 as=2.32 pd=25.28 ps=25.28 $ 16 fingers
xbit41 bit4_tap2 unit_gate bit4_tap1 vdda sky130_fd_pr__pfet_01v8 w=8 l=20 nf=16 ad=2.32 as=2.32 pd=25.28 ps=25.28
xbit42 bit4_tap3 unit_gate bit4_tap2 vdda sky130_fd_pr__pfet_01v8 w=8 l=20 nf=16 ad=2.32 as=2.32 pd=25.28 ps=25.28
xbit43 bit4_drain unit_gate bit4_tap3 vdda sky130_fd_pr__pfet_01v8 w=8 l=20 nf=16 ad=2.32 as=2.32 pd=25.28 ps=25.28

* fixed unit into outn
xfixed0 fixed_tap1 unit_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ balances code 0
xfixed1 fixed_tap2 unit_gate fixed_tap1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixed2 fixed_tap3 unit_gate fixed_tap2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixed3 fixed_drain unit_gate fixed_tap3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* steering
xbit0p outp trim0 bit0_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ passes 200 nA at ss_cold, out at 0.95 V
xbit0n outn trim0_n bit0_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ passes 200 nA at ss_cold, out at 0.95 V
xbit1p outp trim1 bit1_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ passes 200 nA at ss_cold, out at 0.95 V
xbit1n outn trim1_n bit1_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ passes 200 nA at ss_cold, out at 0.95 V
xbit2p outp trim2 bit2_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ passes 200 nA at ss_cold, out at 0.95 V
xbit2n outn trim2_n bit2_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ passes 200 nA at ss_cold, out at 0.95 V
xbit3p outp trim3 bit3_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ passes 200 nA at ss_cold, out at 0.95 V
xbit3n outn trim3_n bit3_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ passes 200 nA at ss_cold, out at 0.95 V
xbit4n outn trim4 bit4_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ passes 200 nA at ss_cold, out at 0.95 V
xbit4p outp trim4_n bit4_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ passes 200 nA at ss_cold, out at 0.95 V
xfixed outn vdda fixed_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the switches, always on

* inverted bits
xinverterp0 trim0_n trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xinvertern0 trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xinverterp1 trim1_n trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xinvertern1 trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xinverterp2 trim2_n trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xinvertern2 trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xinverterp3 trim3_n trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xinvertern3 trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xinverterp4 trim4_n trim4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xinvertern4 trim4_n trim4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
.ends
