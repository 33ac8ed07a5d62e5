* fully differential second-generation memory cell, regulated-gate cascode, common-mode feedforward sense
.subckt si_cell vdda vss iop ion gp gn cgp cgn regp regn samp samp_n senseon senseoff cm vx pb
+ wf=1.875 nf=16 ntail=2 wsw=1 wdum=0.5 cmem=22.4 ccomp=7

* memory devices
xmp xp gp vss vss sky130_fd_pr__nfet_01v8 w={wf*nf} l=1 nf={nf} ad={0.29*wf*nf} as={0.29*wf*nf} pd={2*wf*nf+0.58*nf} ps={2*wf*nf+0.58*nf}
* nf fingers of wf keep vdsat near 0.14 V at 1.55 times the bias, l=1 for output conductance
xmn xn gn vss vss sky130_fd_pr__nfet_01v8 w={wf*nf} l=1 nf={nf} ad={0.29*wf*nf} as={0.29*wf*nf} pd={2*wf*nf+0.58*nf} ps={2*wf*nf+0.58*nf}

* regulated cascodes
xcp iop cgp xp vss sky130_fd_pr__nfet_01v8 w={2*wf*nf} l=0.35 nf={2*nf} ad={0.58*wf*nf} as={0.58*wf*nf} pd={4*wf*nf+1.16*nf} ps={4*wf*nf+1.16*nf}
* twice the memory width at l=0.35 (shorter raises vth here): its lower gate-source voltage keeps the
* amplifier's feedback device and the cascode itself 100 mV from triode with the ss process at 85 C
xcn ion cgn xn vss sky130_fd_pr__nfet_01v8 w={2*wf*nf} l=0.35 nf={2*nf} ad={0.58*wf*nf} as={0.58*wf*nf} pd={4*wf*nf+1.16*nf} ps={4*wf*nf+1.16*nf}

* regulating amplifier, side p
xtp tp pb vdda vdda sky130_fd_pr__pfet_01v8 w={2.5*ntail} l=2 nf={ntail} ad={0.725*ntail} as={0.725*ntail} pd={5.58*ntail} ps={5.58*ntail}
* ntail pb fingers of 1.25 uA, fewer for a smaller cell so the loop keeps its margin
xrp ap vx tp tp sky130_fd_pr__pfet_01v8 w={3*ntail} l=1 nf={ntail} ad={0.87*ntail} as={0.87*ntail} pd={6.58*ntail} ps={6.58*ntail}
* pmos pair, bulk on its source, so the memory drain can sit at vx near 0.3 V; one w=3 finger a
* tail finger sets tp between the tail's limit at ss and -40 C and the feedback device's at ss and
* 85 C, with 100 mV on each
xfp regp xp tp tp sky130_fd_pr__pfet_01v8 w={3*ntail} l=1 nf={ntail} ad={0.87*ntail} as={0.87*ntail} pd={6.58*ntail} ps={6.58*ntail}
xlp ap ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long mirror load for gain
xop regp ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

xzp regp vss sky130_fd_pr__cap_mim_m3_1 w={ccomp} l={ccomp}
* about 0.1 pF on the output, so the crossover sits well below the mirror pole

* regulating amplifier, side n
xtn tn pb vdda vdda sky130_fd_pr__pfet_01v8 w={2.5*ntail} l=2 nf={ntail} ad={0.725*ntail} as={0.725*ntail} pd={5.58*ntail} ps={5.58*ntail}
xrn an vx tn tn sky130_fd_pr__pfet_01v8 w={3*ntail} l=1 nf={ntail} ad={0.87*ntail} as={0.87*ntail} pd={6.58*ntail} ps={6.58*ntail}
xfn regn xn tn tn sky130_fd_pr__pfet_01v8 w={3*ntail} l=1 nf={ntail} ad={0.87*ntail} as={0.87*ntail} pd={6.58*ntail} ps={6.58*ntail}
xln an an vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon regn an vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

xzn regn vss sky130_fd_pr__cap_mim_m3_1 w={ccomp} l={ccomp}

* diode switches with half-size dummies
xsp iop samp gp vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
* default w=1 with a w=0.5 dummy: a few kohm against the default 1 pF settles well inside the window
xdp gp samp_n gp vss sky130_fd_pr__nfet_01v8 w={wdum} l=0.15 ad={0.29*wdum} as={0.29*wdum} pd={2*wdum+0.58} ps={2*wdum+0.58}
xsn ion samp gn vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xdn gn samp_n gn vss sky130_fd_pr__nfet_01v8 w={wdum} l=0.15 ad={0.29*wdum} as={0.29*wdum} pd={2*wdum+0.58} ps={2*wdum+0.58}

* memory capacitors
xkp gp vss sky130_fd_pr__cap_mim_m3_1 w={cmem} l={cmem}
* default 22.4 um square, about 1 pF: sets sampled noise and swamps switch charge
xkn gn vss sky130_fd_pr__cap_mim_m3_1 w={cmem} l={cmem}

* common-mode sense, one finger of each memory device
xep ep gp vss vss sky130_fd_pr__nfet_01v8 w={wf} l=1 ad={0.29*wf} as={0.29*wf} pd={2*wf+0.58} ps={2*wf+0.58}
xen en gn vss vss sky130_fd_pr__nfet_01v8 w={wf} l=1 ad={0.29*wf} as={0.29*wf} pd={2*wf+0.58} ps={2*wf+0.58}
xqp cs cgp ep vss sky130_fd_pr__nfet_01v8 w={2*wf} l=0.35 nf=2 ad={0.58*wf} as={0.58*wf} pd={4*wf+1.16} ps={4*wf+1.16}
* two cascode fingers at l=0.35 on the shared gate, the memory cascode's density, so the sense drains
* sit at the memory drains
xqn cs cgn en vss sky130_fd_pr__nfet_01v8 w={2*wf} l=0.35 nf=2 ad={0.58*wf} as={0.58*wf} pd={4*wf+1.16} ps={4*wf+1.16}
xwo cm senseon cs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwf vdda senseoff cs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
