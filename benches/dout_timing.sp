clock to dout at the modulator's pins, with the decimator's input as the load
.param input_fs=0.5 sine_fs=0 sine_hz=1000 trim_code=0 ramp=500n source_ohm=1meg
.include benches/modulator_bench.sp
.include cells/modulator.sp
.options klu reltol=1e-4 abstol=1e-11 vntol=1e-7 method=gear
.control
save v(clk) v(xmod.p2) v(dout)
tran 0.1n 23.4475u 0 1n
set wr_singlescale
wrdata dout_timing.dat v(clk) v(xmod.p2) v(dout)
.endc
.end
