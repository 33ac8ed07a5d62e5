* first integrator: regulated common-gate input, steering, two memory cells at 55 uA a side, 1/8 copy of cell b
.subckt integrator1 vdda vss inp inn outp outn sump sumn p1 p2 p1a p2a p1a_n p2a_n p1i p2i pb pc nb vx

* input pins held at vx
xinp vdda vss inp sump gcp gcp pb nb vx input_stage
xinn vdda vss inn sumn gcn gcn pb nb vx input_stage

* steering of input, dac and trim, straight to a in p1, crossed to b in p2
xhpp sump p1i np vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhnn sumn p1i nn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhpn sump p2i nn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhnp sumn p2i np vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* node bias, 57.5 uA a side
xjp jp pb vdda vdda sky130_fd_pr__pfet_01v8 w=115 l=2 nf=46 ad=33.4 as=33.4 pd=257 ps=257
* 46 pb fingers: 55 uA less the input stage's net 2 uA of common mode
xjcp np pc jp vdda sky130_fd_pr__pfet_01v8 w=115 l=0.5 nf=46 ad=33.4 as=33.4 pd=257 ps=257
xjn jn pb vdda vdda sky130_fd_pr__pfet_01v8 w=115 l=2 nf=46 ad=33.4 as=33.4 pd=257 ps=257
xjcn nn pc jn vdda sky130_fd_pr__pfet_01v8 w=115 l=0.5 nf=46 ad=33.4 as=33.4 pd=257 ps=257

* bias bypass over the arrays, bottom plates on vdda
xbpb pb vdda sky130_fd_pr__cap_mim_m3_1 w=40 l=25
* about 2 pF over the node sources, beside the bias mirror's 1.6 pF, to steady pb against charge coupled in the array
xbpc pc vdda sky130_fd_pr__cap_mim_m3_1 w=40 l=20
* about 1.6 pF over the feedforward mirror, likewise for the cascode line

* common-mode feedforward mirror, gain 8 from the sense pair of the holding cell
xfd fd cm vdda vdda sky130_fd_pr__pfet_01v8 w=7.5 l=1 nf=6 ad=2.2 as=2.2 pd=18.5 ps=18.5
* six fingers at the 6.9 uA sense current; l=1 keeps the gate small, so the mirror settles in about 10 ns
xfdc cm pc fd vdda sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=6 ad=2.2 as=2.2 pd=18.5 ps=18.5
* cascoded diode, so the gain of 8 holds at the outputs' drain voltage
xfp fp cm vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=1 nf=48 ad=17.4 as=17.4 pd=148 ps=148
xfcp np pc fp vdda sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=48 ad=17.4 as=17.4 pd=148 ps=148
xfn fn cm vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=1 nf=48 ad=17.4 as=17.4 pd=148 ps=148
xfcn nn pc fn vdda sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=48 ad=17.4 as=17.4 pd=148 ps=148

* memory cells
xa vdda vss np nn gap gan cgap cgan cgap cgan p1a p1a_n p2i p1 cm vx pb si_cell cmem=63.2 wsw=4 wdum=2
* 63.2 um square, about 8 pF, for the sampled noise; the w=4 diode switch and its w=2 dummy keep the
* switch's resistance against the 200 fF of np and nn from ringing at ss and -40 C
xb vdda vss np nn gbp gbn cgbp cgbn cgbp cgbn p2a p2a_n p1i p2 cm vx pb si_cell cmem=63.2 wsw=4 wdum=2

* copy of b for the second integrator, read in p1
xyp yp gbp vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=1 nf=2 ad=1.09 as=1.09 pd=8.66 ps=8.66
* two of the sixteen memory fingers, one eighth
xyn yn gbn vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=1 nf=2 ad=1.09 as=1.09 pd=8.66 ps=8.66
xycp ycp cgbp yp vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.35 nf=4 ad=2.18 as=2.18 pd=17.32 ps=17.32
* four cascode fingers at l=0.35 on the same gate, the memory cascode's density, so the copy drain
* tracks the memory drain
xycn ycn cgbn yn vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.35 nf=4 ad=2.18 as=2.18 pd=17.32 ps=17.32
xyop outp p1 ycp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xyon outn p1 ycn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xydp vdda p2i ycp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xydn vdda p2i ycn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
