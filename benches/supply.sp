analog supply current of the whole modulator, averaged over whole clock periods
.param input_fs=0.5 sine_fs=0 sine_hz=1000 trim_code=0 ramp=500n source_ohm=1meg
.include benches/modulator_bench.sp
.include cells/modulator.sp
.options klu reltol=1e-4 abstol=1e-11 vntol=1e-7 method=gear
.control
save i(vsupa) i(vsupd) v(dout)
tran 2n 23.4475u 0 20n
meas tran idda avg i(vsupa) from=7.8225u to=23.4475u
meas tran iddd avg i(vsupd) from=7.8225u to=23.4475u
let idd_ua = -idda*1e6
let iddd_ua = -iddd*1e6
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"
.endc
.end
