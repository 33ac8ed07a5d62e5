First integrator settling from a step to the peak state
.include benches/integrator1_step.sp

* one memory finger on each gate of cell a, drain at vx as the memory drains are, so that their
* currents follow the cell's two outputs
ereplica replica_drain 0 vx 0 1
vreplicap replicap replica_drain 0
vreplican replican replica_drain 0
xreplicap replicap xint1.gap 0 0 sky130_fd_pr__nfet_01v8 w=1.875 l=1 ad=0.544 as=0.544 pd=4.33 ps=4.33
xreplican replican xint1.gan 0 0 sky130_fd_pr__nfet_01v8 w=1.875 l=1 ad=0.544 as=0.544 pd=4.33 ps=4.33

.options klu reltol=1e-5 abstol=1e-12 vntol=1e-7
.control
save v(p1a) i(vreplicap) i(vreplican)
tran 0.5n 2.5u 0 2n
set wr_singlescale
wrdata settling.dat v(p1a) i(vreplicap) i(vreplican)
.endc
.end
