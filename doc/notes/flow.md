# Decimator flow

The sinc3 decimator (rtl/sinc3_decimator.sv) is taken through the stock OpenROAD flow (ORFS) for
sky130hd, from SystemVerilog to a routed and filled layout with its GDS. flow/config.mk holds the
flow's settings and flow/constraint.sdc the constraints. flow/run.py runs the flow in a work folder
outside the repository, times the final layout at the slow and fast corners, counts its
violations and prints the three figures of the rows flow_setup, flow_hold and flow_route. It
exits non-zero, with no figure, when a step fails or a report is missing or can't be read.

## Synthesis and floorplan

Yosys reads the SystemVerilog with read_slang (SYNTH_HDL_FRONTEND = slang) and maps it with the
typical library, tt_025C_1v80. The adders are kept ripple-carry, as the comment in
flow/config.mk explains.

| Item | Value |
|---|---|
| Die | 160 x 160 um |
| Core | 150 x 150 um, 5 um inside the die |
| Standard-cell area after routing | 11,026 um2, 50 % of the core |
| Place density | 0.6 |
| Power grid | the platform's own (met1 rails, met4 and met5 straps) |
| Detailed-route seed | OR_SEED = 1 |

## Constraints

| Constraint | Value |
|---|---|
| Clock clk | 976.5625 ns (1.024 MHz) |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| Input delay (rst, bit_valid, bit_in) | 195.3125 ns max (20 % of the period), 0 min |
| Output delay (word, word_valid) | 195.3125 ns max, 0 min |
| Input driver | sky130_fd_sc_hd__buf_2 |
| Output load | 10 fF |
| Derate | 0.95 early, 1.05 late, on cells and nets |

Port delays count from the ideal clock edge, so with the propagated tree the inputs' hold checks
are set against the registers' full clock latency. The flow's hold repair covers them.

## Corners

The flow repairs timing at two corners (CORNERS = slow fast) with a hold margin of 0.1 ns
(HOLD_SLACK_MARGIN).

| Corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 |

flow/run.py times each corner in its own OpenROAD session with only that corner's Liberty loaded,
on 6_final.odb with the committed SDC, the propagated clock, the 5 % derate and the flow's
6_final.spef. Note that this SPEF is one OpenRCX extraction with the platform's nominal rules, so
both corners see the same wire parasitics. The slacks printed are the worst of the two corners.
violations is the number of entries in the last detailed route's DRC report (5_route_drc.rpt)
plus the nets that check_antennas reports on 6_final.odb.

## Results

Run by `signoff sim signoff/elvasi.toml flow --corner tt` (`make flow`) on 2 cores, while other jobs
shared the machine.

| Figure | slow | fast | Row |
|---|---|---|---|
| Setup slack | 749.96 ns | 772.99 ns | flow_setup, at least 0 |
| Hold slack | 0.81 ns | 0.20 ns | flow_hold, at least 0 |
| Route DRC and antenna violations | 0 | | flow_route, at most 0 |

The worst hold slack is at the D pins of the count and integ1 registers. Two runs of the script
gave the same figures.

| Cells after routing | Count |
|---|---|
| Flip-flops (dfxtp_1) | 184 |
| Combinational cells and inverters | 739 |
| Timing-repair buffers | 40 |
| Clock buffers and inverters | 31 |
| Logic cells in all | 994 |
| Tap cells | 280 |
| Fill cells | 1,989 |

The flow took 121 s of wall time from Verilog to the final GDS, and the script 124 s with its
final checks. The whole `signoff sim` run took 2 min 5 s. A later `make flow` gave the same
figures in 2 min 9 s, 125 s of it in the flow.

## Not run

The layout is not checked by KLayout's or Magic's DRC decks, and no LVS is run, because the
configuration is of kind models and judges only the script's figures. The flow's own `make lvs`
fails as installed and is not used. No gate-level simulation of the routed netlist is made.
