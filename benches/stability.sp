regulated-cascode and input-stage loops, broken for ac by voltage and current injection
* each loop is opened between its amplifier output (driver) and the gate it drives (load);
* the post script combines the two injections into the loop gain

vsupa vdda 0 {vdd}
vsupd vddd 0 {vddd}
vsupr refsupply 0 {vdd}
iref refsupply iref 10u
xbias vdda 0 iref pb pc nb vx bias_mirror

* first integrator cells, x under test and its partner y on shared nodes
xjp1 j1p pb vdda vdda sky130_fd_pr__pfet_01v8 w=275 l=2 nf=110 ad=80 as=80 pd=600 ps=600
xjcp1 n1p pc j1p vdda sky130_fd_pr__pfet_01v8 w=275 l=0.5 nf=110 ad=80 as=80 pd=600 ps=600
xjn1 j1n pb vdda vdda sky130_fd_pr__pfet_01v8 w=275 l=2 nf=110 ad=80 as=80 pd=600 ps=600
xjcn1 n1n pc j1n vdda sky130_fd_pr__pfet_01v8 w=275 l=0.5 nf=110 ad=80 as=80 pd=600 ps=600
x1x vdda 0 n1p n1n g1xp g1xn c1xp c1xn r1xp c1xn s1x s1xb 0 vddd vdda vx pb si_cell nf=16 cmem=63.2
x1y vdda 0 n1p n1n g1yp g1yn c1yp c1yn c1yp c1yn s1y s1yb 0 vddd vdda vx pb si_cell nf=16 cmem=63.2
vinj1 c1xp r1xp dc 0 ac 0
iinj1 0 c1xp dc 0 ac 0
vs1x s1x 0 {vddd}
vs1xb s1xb 0 0
vs1y s1y 0 {vddd}
vs1yb s1yb 0 0
* held gates are set through 1 Gohm once the sampled values are known
rh1xp g1xp h1xp 1g
rh1xn g1xn h1xn 1g
rh1yp g1yp h1yp 1g
rh1yn g1yn h1yn 1g
vh1xp h1xp 0 0
vh1xn h1xn 0 0
vh1yp h1yp 0 0
vh1yn h1yn 0 0

* second integrator cells, the same at 20 uA
xjp2 j2p pb vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=2 nf=32 ad=23 as=23 pd=180 ps=180
xjcp2 n2p pc j2p vdda sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=32 ad=23 as=23 pd=180 ps=180
xjn2 j2n pb vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=2 nf=32 ad=23 as=23 pd=180 ps=180
xjcn2 n2n pc j2n vdda sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=32 ad=23 as=23 pd=180 ps=180
x2x vdda 0 n2p n2n g2xp g2xn c2xp c2xn r2xp c2xn s2x s2xb 0 vddd vdda vx pb si_cell nf=6 ntail=1
x2y vdda 0 n2p n2n g2yp g2yn c2yp c2yn c2yp c2yn s2y s2yb 0 vddd vdda vx pb si_cell nf=6 ntail=1
vinj2 c2xp r2xp dc 0 ac 0
iinj2 0 c2xp dc 0 ac 0
vs2x s2x 0 {vddd}
vs2xb s2xb 0 0
vs2y s2y 0 {vddd}
vs2yb s2yb 0 0
rh2xp g2xp h2xp 1g
rh2xn g2xn h2xn 1g
rh2yp g2yp h2yp 1g
rh2yn g2yn h2yn 1g
vh2xp h2xp 0 0
vh2xn h2xn 0 0
vh2yp h2yp 0 0
vh2yn h2yn 0 0

* both input stages with their norton sources at +0.5 FS, steered into a sampling node pair of the first integrator
isrc 0 pin 2.5u
rsrc pin 0 1meg
csrc pin 0 2p
xin vdda 0 pin sum gate drive pb nb vx input_stage
vinj3 gate drive dc 0 ac 0
iinj3 0 gate dc 0 ac 0
xsteer sum vddd n3p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
isrcn 0 pinn -2.5u
rsrcn pinn 0 1meg
csrcn pinn 0 2p
xinn vdda 0 pinn sumn gaten driven pb nb vx input_stage
vinj4 gaten driven dc 0 ac 0
iinj4 0 gaten dc 0 ac 0
xsteern sumn vddd n3n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xjp3 j3p pb vdda vdda sky130_fd_pr__pfet_01v8 w=137.5 l=2 nf=55 ad=40 as=40 pd=300 ps=300
xjcp3 n3p pc j3p vdda sky130_fd_pr__pfet_01v8 w=137.5 l=0.5 nf=55 ad=40 as=40 pd=300 ps=300
xjn3 j3n pb vdda vdda sky130_fd_pr__pfet_01v8 w=137.5 l=2 nf=55 ad=40 as=40 pd=300 ps=300
xjcn3 n3n pc j3n vdda sky130_fd_pr__pfet_01v8 w=137.5 l=0.5 nf=55 ad=40 as=40 pd=300 ps=300
x3 vdda 0 n3p n3n g3p g3n c3p c3n c3p c3n vddd 0 0 vddd vdda vx pb si_cell nf=16 cmem=63.2

* estimated wire loads on the nodes, amplifier outputs, pins and pin drives
cwn1p n1p 0 50f
cwn1n n1n 0 50f
cwn2p n2p 0 50f
cwn2n n2n 0 50f
cwn3p n3p 0 50f
cwn3n n3n 0 50f
cwc1xp c1xp 0 5f
cwc1xn c1xn 0 5f
cwc1yp c1yp 0 5f
cwc1yn c1yn 0 5f
cwc2xp c2xp 0 5f
cwc2xn c2xn 0 5f
cwc2yp c2yp 0 5f
cwc2yn c2yn 0 5f
cwc3p c3p 0 5f
cwc3n c3n 0 5f
cwpin pin 0 10f
cwpinn pinn 0 10f
cwdrive drive 0 5f
cwdriven driven 0 5f

.control
set wr_singlescale
* sampled gate voltages with both cells of each pair sampling
op
let vd = v(vddd)
let g1 = v(g1xp)
let g2 = v(g2xp)
if g1 < 0.3 | g2 < 0.3
  echo "error: the memory pairs did not bias"
  quit 1
end
set g1v = $&g1
set g2v = $&g2
set vdv = $&vd

* loops 3 and 4, input stages
alter @iinj3[acmag] = 0
alter @vinj3[acmag] = 1
ac dec 40 1k 10g
wrdata loop_input_p_v.dat v(drive) v(gate)
alter @vinj3[acmag] = 0
alter @iinj3[acmag] = 1
ac dec 40 1k 10g
wrdata loop_input_p_i.dat i(vinj3)
alter @iinj3[acmag] = 0
alter @vinj4[acmag] = 1
ac dec 40 1k 10g
wrdata loop_input_n_v.dat v(driven) v(gaten)
alter @vinj4[acmag] = 0
alter @iinj4[acmag] = 1
ac dec 40 1k 10g
wrdata loop_input_n_i.dat i(vinj4)
alter @iinj4[acmag] = 0

* loops 1 and 2 with x holding and y sampling
alter vh1xp dc = $g1v
alter vh1xn dc = $g1v
alter vh2xp dc = $g2v
alter vh2xn dc = $g2v
alter vs1x dc = 0
alter vs1xb dc = $vdv
alter vs2x dc = 0
alter vs2xb dc = $vdv
alter @vinj1[acmag] = 1
ac dec 40 1k 10g
wrdata loop_int1_hold_v.dat v(r1xp) v(c1xp)
alter @vinj1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 40 1k 10g
wrdata loop_int1_hold_i.dat i(vinj1)
alter @iinj1[acmag] = 0
alter @vinj2[acmag] = 1
ac dec 40 1k 10g
wrdata loop_int2_hold_v.dat v(r2xp) v(c2xp)
alter @vinj2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 40 1k 10g
wrdata loop_int2_hold_i.dat i(vinj2)
alter @iinj2[acmag] = 0

* loops 1 and 2 with x sampling and y holding
alter vs1x dc = $vdv
alter vs1xb dc = 0
alter vs2x dc = $vdv
alter vs2xb dc = 0
alter vh1yp dc = $g1v
alter vh1yn dc = $g1v
alter vh2yp dc = $g2v
alter vh2yn dc = $g2v
alter vs1y dc = 0
alter vs1yb dc = $vdv
alter vs2y dc = 0
alter vs2yb dc = $vdv
alter @vinj1[acmag] = 1
ac dec 40 1k 10g
wrdata loop_int1_sample_v.dat v(r1xp) v(c1xp)
alter @vinj1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 40 1k 10g
wrdata loop_int1_sample_i.dat i(vinj1)
alter @iinj1[acmag] = 0
alter @vinj2[acmag] = 1
ac dec 40 1k 10g
wrdata loop_int2_sample_v.dat v(r2xp) v(c2xp)
alter @vinj2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 40 1k 10g
wrdata loop_int2_sample_i.dat i(vinj2)
.endc
.end
