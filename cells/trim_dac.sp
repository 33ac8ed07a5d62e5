.subckt trim_dac vdda vss nb trim0 trim1 trim2 trim3 trim4 outp outn

* reference
xsink unit_gate nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one nb unit, the device of the bias mirror diodes, 1.25 uA into the diode
xdiode0 diode_tap1 unit_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=100 mult=100 $ 100 units as a diode, 12.5 nA each
xdiode1 diode_tap2 unit_gate diode_tap1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=100 mult=100
xdiode2 diode_tap3 unit_gate diode_tap2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=100 mult=100
xdiode3 unit_gate unit_gate diode_tap3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=100 mult=100

* bits, 1, 2, 4, 8 and 16 units
xbit00 bit0_tap1 unit_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1 $ unit of four pfets W=0.5 L=20 in series, 40 um2 of gate for matching
xbit01 bit0_tap2 unit_gate bit0_tap1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
xbit02 bit0_tap3 unit_gate bit0_tap2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
xbit03 bit0_drain unit_gate bit0_tap3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
xbit10 bit1_tap1 unit_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 $ 2 units, m and mult alike so that the group's one draw scales with its area
xbit11 bit1_tap2 unit_gate bit1_tap1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xbit12 bit1_tap3 unit_gate bit1_tap2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xbit13 bit1_drain unit_gate bit1_tap3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xbit20 bit2_tap1 unit_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 $ 4 units
xbit21 bit2_tap2 unit_gate bit2_tap1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xbit22 bit2_tap3 unit_gate bit2_tap2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xbit23 bit2_drain unit_gate bit2_tap3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xbit30 bit3_tap1 unit_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ 8 units
xbit31 bit3_tap2 unit_gate bit3_tap1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xbit32 bit3_tap3 unit_gate bit3_tap2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xbit33 bit3_drain unit_gate bit3_tap3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xbit40 bit4_tap1 unit_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16 $ 16 units
xbit41 bit4_tap2 unit_gate bit4_tap1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xbit42 bit4_tap3 unit_gate bit4_tap2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xbit43 bit4_drain unit_gate bit4_tap3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16

* fixed unit into outn
xfixed0 fixed_tap1 unit_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1 $ balances code 0
xfixed1 fixed_tap2 unit_gate fixed_tap1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
xfixed2 fixed_tap3 unit_gate fixed_tap2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
xfixed3 fixed_drain unit_gate fixed_tap3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1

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
