First integrator headroom at the peak state, device figures of the schematic
.include benches/integrator1_step.sp

* every biased device of the first integrator, and the regulating amplifiers of the second, in
* the groups of the post script and in its order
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
+ @m.xint1.xa.xep.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xep.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xa.xen.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xen.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xep.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xep.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xen.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xen.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xa.xqp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xqp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xa.xqn.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xqn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xqp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xqp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xqn.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xqn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xyp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xyp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xyn.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xyn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xycp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xycp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xycn.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xycn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xjp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xjp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xjn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xjn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xjcp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xjcp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xjcn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xjcn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfd.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfd.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfcp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfcp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfcn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfcn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfdc.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfdc.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xa.xtp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xa.xtp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xa.xtn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xa.xtn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xb.xtp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xb.xtp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xb.xtn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xb.xtn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xa.xrp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xa.xrp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xa.xfp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xa.xfp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xa.xrn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xa.xrn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xa.xfn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xa.xfn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xb.xrp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xb.xrp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xb.xfp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xb.xfp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xb.xrn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xb.xrn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xb.xfn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xb.xfn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xa.xlp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xlp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xa.xop.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xop.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xa.xln.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xln.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xa.xon.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xon.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xlp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xlp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xop.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xop.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xln.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xln.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xon.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xon.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinp.xg.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinp.xg.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinn.xg.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinn.xg.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinp.xb1.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinp.xb1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinn.xb1.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinn.xb1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinp.xt.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xinp.xt.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xinn.xt.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xinn.xt.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xinp.xr.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xinp.xr.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xinp.xf.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xinp.xf.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xinn.xr.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xinn.xr.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xinn.xf.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xinn.xf.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xinp.xl.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinp.xl.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinp.xo.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinp.xo.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinn.xl.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinn.xl.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinn.xo.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinn.xo.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint2.xc.xtp.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xc.xtp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xc.xtn.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xc.xtn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xd.xtp.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xd.xtp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xd.xtn.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xd.xtn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xc.xrp.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xc.xrp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xc.xfp.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xc.xfp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xc.xrn.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xc.xrn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xc.xfn.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xc.xfn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xd.xrp.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xd.xrp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xd.xfp.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xd.xfp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xd.xrn.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xd.xrn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xd.xfn.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xd.xfn.msky130_fd_pr__pfet_01v8[vdsat]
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
+ @m.xint1.xa.xep.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xep.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xa.xen.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xen.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xep.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xep.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xen.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xen.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xa.xqp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xqp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xa.xqn.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xqn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xqp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xqp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xqn.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xqn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xyp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xyp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xyn.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xyn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xycp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xycp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xycn.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xycn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xjp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xjp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xjn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xjn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xjcp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xjcp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xjcn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xjcn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfd.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfd.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfcp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfcp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfcn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfcn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xfdc.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xfdc.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xa.xtp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xa.xtp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xa.xtn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xa.xtn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xb.xtp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xb.xtp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xb.xtn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xb.xtn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xa.xrp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xa.xrp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xa.xfp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xa.xfp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xa.xrn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xa.xrn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xa.xfn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xa.xfn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xb.xrp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xb.xrp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xb.xfp.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xb.xfp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xb.xrn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xb.xrn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xb.xfn.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xb.xfn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xa.xlp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xlp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xa.xop.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xop.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xa.xln.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xln.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xa.xon.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xa.xon.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xlp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xlp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xop.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xop.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xln.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xln.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xb.xon.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xb.xon.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinp.xg.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinp.xg.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinn.xg.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinn.xg.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinp.xb1.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinp.xb1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinn.xb1.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinn.xb1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinp.xt.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xinp.xt.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xinn.xt.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xinn.xt.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xinp.xr.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xinp.xr.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xinp.xf.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xinp.xf.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xinn.xr.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xinn.xr.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xinn.xf.msky130_fd_pr__pfet_01v8[vds] @m.xint1.xinn.xf.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint1.xinp.xl.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinp.xl.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinp.xo.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinp.xo.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinn.xl.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinn.xl.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xinn.xo.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xinn.xo.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint2.xc.xtp.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xc.xtp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xc.xtn.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xc.xtn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xd.xtp.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xd.xtp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xd.xtn.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xd.xtn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xc.xrp.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xc.xrp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xc.xfp.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xc.xfp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xc.xrn.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xc.xrn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xc.xfn.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xc.xfn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xd.xrp.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xd.xrp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xd.xfp.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xd.xfp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xd.xrn.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xd.xrn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xint2.xd.xfn.msky130_fd_pr__pfet_01v8[vds] @m.xint2.xd.xfn.msky130_fd_pr__pfet_01v8[vdsat]
.endc
.end
