* second integrator: two memory cells at 20 uA a side, input and dac in p1, copy of cell c for the comparator in p2
.subckt integrator2 vdda vss inp inn outp outn dacp dacn p1 p2 p1a p2a p1a_n p2a_n p1i p2i pb pc vx

* dac level, into the nodes in p1 and to ground otherwise
xkpp dacp p1 inp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xknn dacn p1 inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkdp dacp p2i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkdn dacn p2i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* node bias, 22.5 uA a side
xjp jp pb vdda vdda sky130_fd_pr__pfet_01v8 w=45 l=2 nf=18 ad=13.1 as=13.1 pd=100.4 ps=100.4
* 18 pb fingers: cell d settles at this and cell c 3.8 uA lower, the copy of the first integrator less half the dac
xjcp inp pc jp vdda sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=18 ad=13.1 as=13.1 pd=100.4 ps=100.4
xjn jn pb vdda vdda sky130_fd_pr__pfet_01v8 w=45 l=2 nf=18 ad=13.1 as=13.1 pd=100.4 ps=100.4
xjcn inn pc jn vdda sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=18 ad=13.1 as=13.1 pd=100.4 ps=100.4

* common-mode feedforward mirror, gain 3 from the sense pair of the holding cell
xfd fd cm vdda vdda sky130_fd_pr__pfet_01v8 w=7.5 l=1 nf=6 ad=2.2 as=2.2 pd=18.5 ps=18.5
* six fingers at the 6.7 uA sense current; l=1 keeps the gate small, so the mirror settles fast
xfdc cm pc fd vdda sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=6 ad=2.2 as=2.2 pd=18.5 ps=18.5
xfp fp cm vdda vdda sky130_fd_pr__pfet_01v8 w=22.5 l=1 nf=18 ad=6.5 as=6.5 pd=55.4 ps=55.4
xfcp inp pc fp vdda sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 nf=18 ad=6.5 as=6.5 pd=55.4 ps=55.4
xfn fn cm vdda vdda sky130_fd_pr__pfet_01v8 w=22.5 l=1 nf=18 ad=6.5 as=6.5 pd=55.4 ps=55.4
xfcn inn pc fn vdda sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 nf=18 ad=6.5 as=6.5 pd=55.4 ps=55.4

* memory cells, six fingers at the first integrator's density
xc vdda vss inp inn gcp gcn cgcp cgcn cgcp cgcn p1a p1a_n p2i p1 cm vx pb si_cell nf=6 ntail=1
xd vdda vss inp inn gdp gdn cgdp cgdn cgdp cgdn p2a p2a_n p1i p2 cm vx pb si_cell nf=6 ntail=1

* copy of c for the comparator, read in p2
xyp yp gcp vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=1 nf=2 ad=1.09 as=1.09 pd=8.66 ps=8.66
* two of the six memory fingers, about 6 uA of common mode
xyn yn gcn vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=1 nf=2 ad=1.09 as=1.09 pd=8.66 ps=8.66
xycp ycp cgcp yp vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.35 nf=4 ad=2.18 as=2.18 pd=17.32 ps=17.32
xycn ycn cgcn yn vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.35 nf=4 ad=2.18 as=2.18 pd=17.32 ps=17.32
xyop outp p2 ycp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xyon outn p2 ycn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xydp vdda p1i ycp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xydn vdda p1i ycn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire, from the extraction of the drawn first integrator, whose arrays are larger, so these are
* upper estimates; the memory drains inside si_cell (74 to 76 fF there) cannot be loaded from here
cwnp inp vss 280f
* np and nn extract to 276 and 278 fF
cwnn inn vss 280f
cwcm cm vss 230f
* cm extracts to 226 fF
cwgcp cgcp vss 75f
* amplifier outputs extract to 67 to 75 fF
cwgcn cgcn vss 75f
cwgdp cgdp vss 75f
cwgdn cgdn vss 75f
cwmcp gcp vss 90f
* memory gates: about 30 fF of tracks, and 5.3 % of the 1 pF capacitor, which Magic also counts as
* wiring over a MIM's plates (0.42 pF of the 8 pF gates' 0.43 to 0.45 pF)
cwmcn gcn vss 90f
cwmdp gdp vss 90f
cwmdn gdn vss 90f
cwycp ycp vss 10f
* copy cascode drains extract to 8 and 9 fF
cwycn ycn vss 10f
cwdp dacp vss 30f
* dac nodes, as the drawn cell's steering nodes sump and sumn (30 fF)
cwdn dacn vss 30f
.ends
