First integrator gain: 1 uA of differential input moves cell b by 2 uA a period
.param trim_code=0 input_ua=1
.include benches/offset_bench.sp
.options klu reltol=1e-5 abstol=1e-12 vntol=1e-7 method=gear
.control
* +1 and -1 uA, so that the offset's own drift drops out of the difference
save i(vcopyp) i(vcopyn)
tran 2n 19.54u 0 20n
set wr_singlescale
wrdata gain_plus.dat i(vcopyp) i(vcopyn)
alterparam input_ua=-1
reset
tran 2n 19.54u 0 20n
wrdata gain_minus.dat i(vcopyp) i(vcopyn)
.endc
.end
