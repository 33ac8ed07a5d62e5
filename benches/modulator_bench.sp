* whole-modulator testbench circuit, included by the command benches
* parameters: input_fs, sine_fs, sine_hz, trim_code, ramp, source_ohm

* supplies from a ramp
vsupa vdda 0 pwl(0 0 {ramp} {vdd})
vsupd vddd 0 pwl(0 0 {ramp} {vddd})

* bench reference, from its own supply
vsupr refsupply 0 {vdd}
iref refsupply iref 10u

* norton sources, +i/2 into inp and -i/2 into inn, a dc level and a sine of sine_fs about it
isrcp 0 inp sin({input_fs*10u/2} {sine_fs*10u/2} {sine_hz} 0)
rsrcp inp 0 {source_ohm}
csrcp inp 0 2p
isrcn 0 inn sin({-input_fs*10u/2} {-sine_fs*10u/2} {sine_hz} 0)
rsrcn inn 0 {source_ohm}
csrcn inn 0 2p

* clock, 1 ns edges through a real driver
vclk clkraw 0 pulse(0 {vddd} 10n 1n 1n {0.5/1.024meg-1n} {1/1.024meg})
xclk clkraw 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* static trim code, two's complement
vtrim0 trim0 0 {vddd*(trim_code - 2*floor(trim_code/2))}
vtrim1 trim1 0 {vddd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 trim2 0 {vddd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim3 trim3 0 {vddd*(floor(trim_code/8) - 2*floor(trim_code/16))}
vtrim4 trim4 0 {vddd*(trim_code < 0 ? 1 : 0)}

xmod vdda vddd 0 inp inn iref clk trim0 trim1 trim2 trim3 trim4 dout modulator

* decimator input as the load
xload dout 0 0 vddd vddd doutb sky130_fd_sc_hd__inv_1
