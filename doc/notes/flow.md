# Decimator flow

The sinc3 decimator (rtl/sinc3_decimator.sv) is taken through the stock OpenROAD flow (ORFS) for
sky130hd, from SystemVerilog to a routed and filled layout with its GDS. flow/config.mk holds the
flow's settings and flow/constraint.sdc the constraints. flow/run.py runs the flow in a work folder
outside the repository, times the final layout at two slow corners and a fast one, counts its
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
| Place density | 0.6 |
| Power grid | the platform's own (met1 rails, met4 and met5 straps) |
| Detailed-route seed | OR_SEED = 1 |

## Constraints

| Constraint | Value |
|---|---|
| Clock clk | 976.5625 ns (1.024 MHz) |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| bit_in | 1.0 ns min (dout_earliest), 195.3125 ns max, from the clock edge at the clk port |
| rst, bit_valid | 0 min, 195.3125 ns max, from the clock's mean arrival at the registers |
| word, word_valid | 0 min, 195.3125 ns max, from the clock's mean arrival at the registers |
| Input driver | sky130_fd_sc_hd__buf_2 |
| Output load | 10 fF |
| Derate | 0.95 early, 1.05 late, on cells and nets |

bit_in is the modulator's dout. It changes once a period, after p2 falls, and p2 falls after
clk rises at the modulator's clk pin, which is on the same net as the decimator's clk port. The SDC
holds the earliest change as one value, dout_earliest = 1.0 ns after that edge. The phase
generator's lag from clk rising to p2 falling is at least 4.03 ns, at ff_hot and -40 C, and dout
then follows p2 by at least 0.88 ns, so dout changes 4.92 ns after clk at the earliest (`make
dout-timing`, doc/datasheet.md, run B). The floor lies below the phase generator's lag alone, so it
holds for any delay of the comparator after p2, including a faster comparator than today's (the
smallest comparator_decision figure is 2.17 ns, at the ff_cold crossing). The max input delay,
20 % of the period, lies far above the slowest clk-to-dout figure (13.05 ns, ss_cold at -40 C), so
the setup check at bit_in is pessimistic.

rst and bit_valid come from registers of the chip on the same clock tree, so their delays, and
those of the outputs, count from the mean arrival of the clock at the decimator's registers. The
SDC sources /opt/signoff/sdc.tcl and takes at_mean_arrival as `signoff help timing` describes.
Before the tree is built this is the clock edge itself. The flow therefore skips its own repair
after clock tree synthesis (SKIP_CTS_REPAIR_TIMING = 1) and runs flow/post_cts.tcl in its place,
which reads the SDC again with the tree built (its path passed as ELVASI_SDC, since the flow
clears SDC_FILE by then), repairs timing and legalises the placement. The SDC written after that
step carries the reference pin into the routing steps.

## Corners

The flow repairs timing at three corners (CORNERS = slow slow_cold fast) with a hold margin of
0.1 ns (HOLD_SLACK_MARGIN).

| Corner | Liberty | RC rules (sky130A/libs.tech/openlane) |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | rules.openrcx.sky130A.max.calibre |
| slow_cold | sky130_fd_sc_hd__ss_n40C_1v60 | rules.openrcx.sky130A.max.calibre |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre |

The flow itself extracts 6_final.spef with the platform's nominal rules, and flow/run.py does not
use it. It times each corner in its own OpenROAD session on 6_final.odb with only that corner's
Liberty loaded. The session extracts the routed layout again with the corner's rules from the
PDK (OpenRCX, the max rules for both slow libraries and the min rules for the fast one), reads
that SPEF, reads the committed SDC with the tree built, propagates the clock and reads the SPEF
again, because a set_load read after the SPEF is timed wrongly until then. The slacks printed
are the worst of the three corners. violations is the number of entries in the last detailed
route's DRC report (5_route_drc.rpt) plus the nets that check_antennas reports on 6_final.odb.

## Results

Run by `signoff sim signoff/elvasi.toml flow --corner tt` (`make flow`) on 2 cores, on
the commit "Decimator flow: rst, bit_valid and outputs from the clock's mean arrival, bit_in from a
floor on dout's change, ss_n40C_1v60 timed, max and min RC rules; clk-to-dout bench". The path
figures by input come from the same routed layout, timed in the same way with
`report_checks -from` on each port.

| Figure | slow | slow_cold | fast | Row |
|---|---|---|---|---|
| Setup slack | 751.14 ns | 746.91 ns | 773.43 ns | flow_setup, at least 0 |
| Hold slack | 0.726 ns | 0.730 ns | 0.215 ns | flow_hold, at least 0 |
| Hold slack from rst | 0.726 ns | 0.730 ns | 0.215 ns | |
| Hold slack from bit_valid | 0.749 ns | 0.760 ns | 0.237 ns | |
| Hold slack from bit_in | 0.931 ns | 0.797 ns | 0.875 ns | |
| Hold slack to the outputs | 0.906 ns | 0.952 ns | 0.271 ns | |
| Mean clock arrival at the registers | 1.010 ns | 1.203 ns | 0.393 ns | |
| Route DRC and antenna violations | 0 | | | flow_route, at most 0 |

The worst setup path starts at bit_in, whose 195.3 ns input delay sets it, and ends at word[24].
The worst hold path runs from rst through its input buffer (a clkbuf_8) and one a21oi_1 to the
D pin of word[2] at the fast corner. The flow's repair found no hold violation to mend, so no
hold buffer was inserted. Without the dout_earliest floor, with bit_in at 0 from the clock edge,
its hold slack at the fast corner would be about 0.13 ns negative on this layout before any repair.

| Cells after routing | Count |
|---|---|
| Flip-flops (dfxtp_1) | 184 |
| Combinational cells and inverters | 739 |
| Timing-repair buffers | 38 |
| Clock buffers and inverters | 32 |
| Logic cells in all | 993 |
| Tap cells | 280 |
| Fill cells | 1,976 |

The standard-cell area after routing is 11,022 um2, 50 % of the core. The flow took 127 s of wall
time from Verilog to the final GDS, and the script 132 s with its final checks. The whole
`signoff sim` run took 2 min 12 s while other jobs shared the machine.

## Design failures

- The first constraints set a minimum input delay of 0 from the ideal clock edge on every input.
  With the propagated tree, each input's hold check then ran against the registers' whole clock
  latency, and the worst hold slack was 0.20 ns, at bit_valid at the fast corner. The constraints
  now follow the sources: bit_in from the modulator's measured timing with a floor, rst and
  bit_valid from the clock's mean arrival.
- Both timing corners read the flow's one SPEF, extracted with the platform's nominal rules, and the
  slow library at -40 C was not timed. Each corner is now extracted with the PDK's max or min rules
  in its own session, and ss_n40C_1v60 is timed and repaired beside ss_100C_1v60. It gives the
  worst setup slack (746.91 ns against 751.14 ns).

## Not run

The layout is not checked by KLayout's or Magic's DRC decks, and no LVS is run, because the
configuration is of kind models and judges only the script's figures. The flow's own `make lvs`
fails as installed and is not used. No gate-level simulation of the routed netlist is made.
