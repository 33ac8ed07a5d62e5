first integrator headroom at the peak state, device figures of the schematic
.include benches/integrator1_step.sp

.options reltol=1e-5 abstol=1e-12 vntol=1e-7
.control
save v(p1a) @m.xint1.xa.xmp.msky130_fd_pr__nfet_01v8[id]
+ @m.xint1.xa.xmp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xmp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xa.xmn.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xmn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xmp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xmp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xmn.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xmn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xa.xcp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xcp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xa.xcn.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xcn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xcp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xcp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xcn.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xcn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xjp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xjp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xjcp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xjcp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xjn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xjn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xjcn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xjcn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfcp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfcp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfcn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfcn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xinp.xg.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinp.xg.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinn.xg.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinn.xg.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinp.xb1.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinp.xb1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinn.xb1.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinn.xb1.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.5n 2.5u 0 2n
set wr_singlescale
wrdata headroom.dat v(p1a) @m.xint1.xa.xmp.msky130_fd_pr__nfet_01v8[id]
+ @m.xint1.xa.xmp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xmp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xa.xmn.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xmn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xmp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xmp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xmn.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xmn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xa.xcp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xcp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xa.xcn.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xcn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xcp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xcp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xcn.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xcn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xjp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xjp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xjcp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xjcp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xjn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xjn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xjcn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xjcn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfcp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfcp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfcn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfcn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xinp.xg.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinp.xg.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinn.xg.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinn.xg.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinp.xb1.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinp.xb1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinn.xb1.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinn.xb1.msky130_fd_pr__nfet_01v8[vdsat]
.endc
.end
