# Phase generator

## Design

The phase generator is a NOR latch built from sky130_fd_sc_hd standard cells and supplied from vddd alone. The clock and its complement (xclock_inv) drive the two nor2_1 gates of the latch. Each gate is held by the output pin of the other side (p2 for the p1 side, p1 for the p2 side). One phase can therefore only start once the other has actually fallen at its load.

Each side has a single delay stage. The latch output drives a clkinvlp_4, which charges or discharges a MIM capacitor of 32 um by 31.5 um (about 1.95 pF) on the ramp node. An inv_2 squares the ramp into the late node, and an inv_1 and an inv_6 follow it to drive p1 (or p2). The pull-up of the clkinvlp_4 sets the advance and its pull-down sets most of the gap. A 3.5 um by 3 um MIM capacitor on each latch output adds about 0.5 ns to the gap at ff_cold without moving the advance, because the series pull-up of the nor2_1 charges it slowly while the pull-down discharges it at once. The gap is therefore the slow rise of the latch output plus the ramp delay and drivers of the other side.

The advanced phase p1a is driven by an inv_6 from the nand2 of the latch output and the late node. It rises with the late node, about 0.05 ns after p1, and it falls with the latch output, one ramp delay ahead of p1. The current-switch phases are clkinv_4 stages on the opposite sampling phase (p1i from p2, p2i from p1), so both are high through each gap. The dummy-switch phases p1a_n and p2a_n are clkinv_4 stages on p1a and p2a and rise 0.3 to 0.5 ns after the main phase falls. The clkinv_4 has six pull-up fingers and four narrow pull-down fingers. Its strong edge is the rise, which is the edge that matters on these four outputs (the start of the overlap and the dummy switch turning on). The falls are up to 0.83 ns long.

The arrangement follows the two-phase NOR latch generator with a lengthened propagation time and delayed trailing edges ("Principles of the switched-capacitor technique", course notes, sections 5.1 and 5.2). The phase relations for the switched-current cells are those of M. Loulou, "Study of the switched-current technique: application to sigma-delta analog-to-digital conversion", thesis, Universite Bordeaux 1, 1998, chapter V, section II-4.

Over the corners the advance spreads by about 2.8 and the gap by 2.1 (ss_cold against ff_hot), against 1.75 for the clkdlybuf4s50_1 chains of the first version. The ramp capacitors are sized for the sign-off corner ff_hot, which combines the fast process with the low MIM corner: 3.6 ns of advance against the 3 ns limit and 6.6 ns of gap against 5 ns. The slow corner then has 10.2 ns of advance and 13.9 ns of gap, and the shorter sampling window (p1a or p2a high) is 463.1 ns of the 488.3 ns half period (phases bench at ss_cold, schematic). The clkinvlp_4 and the inv_2 were chosen over the clkinvlp_2 and the inv_1 for matching (see Design failures).

## Ports

| Port | Direction | Function |
|---|---|---|
| vddd | supply | digital supply, 1.71 to 1.89 V |
| vss | supply | ground |
| clk | input | 1.024 MHz clock, 50 % duty, from a standard-cell driver |
| p1 | output | sampling phase, follows clk high |
| p2 | output | sampling phase, follows clk low |
| p1a | output | voltage-switch phase, rises just after p1 and falls ahead of it |
| p2a | output | voltage-switch phase, rises just after p2 and falls ahead of it |
| p1i | output | current-switch phase, complement of p2 |
| p2i | output | current-switch phase, complement of p1 |
| p1a_n | output | complement of p1a for dummy switches |
| p2a_n | output | complement of p2a for dummy switches |

Every output is sized for 200 fF of switch gates.

## Timing

The windows lag the clock. At tt, p1 reaches 10 % of vddd about 15.7 ns after the clock source crosses 50 % rising, and falls to 10 % about 6.7 ns after it crosses 50 % falling, while p1a falls about 0.9 ns after it (third period of the phases bench with the 1.95 pF capacitors; the buf_2 adds about 0.1 ns). A block that acts on a clk edge directly must allow for this lag. The figures for p2 against the opposite clk edges are within 0.1 ns of those for p1.

The testbench benches/phases.sp drives clk through a buf_2, loads every output with 200 fF and measures the third clock period. Its figures are defined as follows:

| Figure | Definition | Required |
|---|---|---|
| gap_ns | smaller of the two non-overlap times, from the falling phase at 10 % of vddd to the rising phase at 10 % | at least 5 ns |
| advance_ns | smaller of the two advances, from p1a (p2a) falling through 10 % to p1 (p2) falling through 90 % | at least 3 ns |
| overlap_ns | smaller time that p1i and p2i are both above 90 % in a gap | at least 3 ns |
| edge_ns | slowest 10 to 90 % edge of p1, p2, p1a and p2a | at most 1 ns |
| sample_ns | shorter of the p1a and p2a high times at 50 % | |

## Results

Runs of `signoff sim signoff/elvasi.toml phases --corner C` on the schematic, with the 32 um by 31.5 um ramp capacitors, made before the rows took mismatch samples. Since the rows carry `samples = 8`, the same nominal figures need `--samples 0` (checked at tt, where every figure repeated). The sign-off corners set the MIM capacitance as well (high at ss_cold, low at ff_hot).

| Corner | gap_ns | advance_ns | overlap_ns | edge_ns | sample_ns |
|---|---|---|---|---|---|
| tt | 9.15 | 5.56 | 9.00 | 0.56 | 472.75 |
| ss_cold | 13.92 | 10.18 | 13.72 | 0.79 | 463.13 |
| ff_hot | 6.56 | 3.62 | 6.43 | 0.50 | 477.36 |

The four phase rows are judged on 8 mismatch samples at each sign-off corner. The ranges below are from `signoff sim signoff/elvasi.toml phases --corner tt,ss_cold,ff_hot --samples 8 -j 2 --out build/signoff/phase-mm` (schematic, seeds 1 to 8). Every sample met every row.

| Corner | gap_ns | advance_ns | overlap_ns | edge_ns | sample_ns |
|---|---|---|---|---|---|
| tt | 8.92 to 9.26 | 5.26 to 5.62 | 8.77 to 9.12 | 0.558 to 0.564 | 472.28 to 472.95 |
| ss_cold | 13.32 to 14.09 | 9.44 to 10.23 | 13.14 to 13.91 | 0.785 to 0.801 | 462.37 to 463.40 |
| ff_hot | 6.42 to 6.63 | 3.44 to 3.65 | 6.29 to 6.50 | 0.495 to 0.502 | 477.07 to 477.53 |

The least margin is that of the advance at ff_hot, where the worst sample (seed 1) gave 3.44 ns against the 3 ns limit. The eight samples there have a mean of 3.57 ns and a standard deviation of 0.065 ns, so the limit lies 8.8 standard deviations below the mean. Eight samples cannot rule out a standard deviation 1.8 times larger (95 % confidence), which still leaves 4.9. The gap at ff_hot keeps 1.42 ns in its worst sample. The ramp capacitors were therefore left at their size, which keeps the shorter sampling window at 462.4 ns at ss_cold and leaves the simulation cost and the clock lag unchanged. Note that no layout is drawn. Wire capacitance at the nand2 and inv_6 of p1a delays its fall and can shorten the advance, so the advance must be checked again on the extracted netlist.

### Corners beyond sign-off

The corners of crossings/crossings.toml were run once each without samples, one corner a run (`signoff sim crossings/crossings.toml phases --corner C --samples 0 -j 2 --out build/signoff/phase-crossings-C`, schematic). A single run over all four corners with `--samples 0` stops with an error that the deck never uses {vdd}, although the rows' reason says so.

| Corner | gap_ns | advance_ns | overlap_ns | edge_ns | sample_ns |
|---|---|---|---|---|---|
| ss_hot | 14.58 | 8.36 | 14.44 | 0.692 | 464.32 |
| ff_cold_low_supply | 6.69 | 4.87 | 6.50 | 0.592 | 475.89 |
| ss_low_passives | 11.17 | 8.11 | 10.97 | 0.788 | 467.96 |
| ff_high_passives | 8.24 | 4.60 | 8.11 | 0.501 | 474.68 |

The same four corners with the rows' 8 samples (`signoff sim crossings/crossings.toml phases --corner ss_hot,ff_cold_low_supply,ss_low_passives,ff_high_passives -j 2`, schematic) gave the ranges below, and every sample met every row.

| Corner | gap_ns | advance_ns | overlap_ns | edge_ns | sample_ns |
|---|---|---|---|---|---|
| ss_hot | 14.11 to 14.77 | 7.90 to 8.45 | 14.00 to 14.65 | 0.686 to 0.698 | 463.43 to 464.57 |
| ff_cold_low_supply | 6.51 to 6.78 | 4.58 to 4.91 | 6.32 to 6.59 | 0.589 to 0.598 | 475.61 to 476.01 |
| ss_low_passives | 10.69 to 11.31 | 7.52 to 8.15 | 10.51 to 11.12 | 0.783 to 0.801 | 467.36 to 468.17 |
| ff_high_passives | 8.06 to 8.32 | 4.39 to 4.65 | 7.94 to 8.20 | 0.499 to 0.505 | 474.31 to 474.87 |

Neither fast crossing is thin. The 1.71 V supply slows the ramp inverter at ff_cold_low_supply by more than the cold speeds it, and the high MIM corner lengthens both ramps at ff_high_passives. The fastest case in the supply and temperature ranges is ff at -40 C with 1.89 V and the low MIM corner, which no configuration holds. Scratch copies of the ff_hot decks of build/signoff/phase-mm with `.temp -40` (ngspice, one thread, seeds 1 to 8) gave a gap of 5.56 to 5.73 ns, an advance of 3.37 to 3.59 ns, an overlap of 5.38 to 5.56 ns, edges of at most 0.516 ns and a sampling window of 478.10 to 478.45 ns. A scratch copy of the ff_cold_low_supply deck of build/signoff/phase-crossings-ff_cold_low_supply with vddd at 1.89 V gave 5.67 ns of gap and 3.56 ns of advance without mismatch. This is the least margin found for both delays. The advance limit lies 7.3 standard deviations (0.070 ns) below the mean of 3.51 ns and the gap limit 10.5 standard deviations (0.058 ns) below the mean of 5.61 ns.

The figures below are those of the earlier 29 um by 28.5 um capacitors (about 1.65 pF), from the runner at five corners with the nominal MIM capacitance. They show how the delays move with temperature, which the larger capacitor scales by about 1.2.

| Corner | gap_ns | advance_ns | overlap_ns | edge_ns | sample_ns |
|---|---|---|---|---|---|
| tt | 7.75 | 4.56 | 7.60 | 0.56 | 475.15 |
| ss_cold | 10.68 | 7.54 | 10.48 | 0.79 | 469.02 |
| ff_hot | 6.22 | 3.35 | 6.09 | 0.50 | 477.96 |
| ss_hot | 11.05 | 6.14 | 10.92 | 0.69 | 470.07 |
| ff_cold | 5.41 | 3.30 | 5.23 | 0.51 | 478.85 |

With the nominal MIM capacitance the fastest corner is ff_cold. The slowest corner is ss_cold for the advance and ss_hot for the gap, because the pull-up of the ramp is weakest when cold and its pull-down when hot. The edges of p1i, p2i, p1a_n and p2a_n are at most 0.83 ns (falls at ss_hot) and their rises at most 0.75 ns. With 300 fF on every output, the rise of p1, p2, p1a and p2a is 1.15 ns at ss_cold, and it reaches 1 ns at about 260 fF. A tt run with a 10 ps time step instead of 50 ps gives figures within 0.01 ns of the table. The operating point is found without gmin stepping at every corner (p2 high with clk low).

Mismatch samples of the 1.65 pF version were run with the two sides read separately (seeds 1 to 8 at ff_cold, 1 to 4 at ss_cold and ss_hot, 1 and 2 at ff_hot). The standard deviation of one side is 2 to 4.5 % of the delay, larger at the slow corners.

| Corner | gap_ns | advance_ns | standard deviation of gap, advance | edge_ns |
|---|---|---|---|---|
| ff_cold | 5.30 to 5.74 | 3.13 to 3.42 | 0.15, 0.07 ns | at most 0.52 |
| ss_cold | 10.22 to 11.40 | 7.00 to 7.86 | 0.43, 0.33 ns | at most 0.80 |
| ss_hot | 10.70 to 11.88 | 5.79 to 6.36 | 0.45, 0.21 ns | at most 0.70 |
| ff_hot | 6.10 to 6.52 | 3.20 to 3.44 | 0.19, 0.12 ns | at most 0.50 |

The average vddd current at tt of the 1.65 pF version is 9.6 uA with the 200 fF loads, against 4.8 uA for the chain version, because the two ramp capacitors take about 6 uA.

## Simulation cost

The cost is measured on the circuit of benches/phases.sp over 10 clock periods at tt (`tran 2n 9.78u` with `.options reltol=1e-4 abstol=1e-11 vntol=1e-7 method=gear`, one thread), from the ngspice `rusage all` report. The time point and iteration counts are given as well, because the analysis time depends on the load of the machine.

| Version | Cells | MOSFETs | Total analysis time | Accepted time points | Iterations |
|---|---|---|---|---|---|
| clkdlybuf4s50_1 chains | 55 | 510 | 156 to 188 s | 24526 | 127568 |
| ramp stages | 19 | 134 | 8.1 to 13.2 s, median 9.6 s | 8920 | 30737 |

About 4900 of the accepted time points are set by the 2 ns maximum step and take two iterations each. About a third of the iterations are therefore spent between edges. The rest goes to the three groups of edges in each half period (the clock edge with the fall of the advanced phase, the end of the advance, and the end of the gap). With clk held low the same run still takes 3.6 to 4.3 s, which is the floor for this number of MOSFETs.

## Design failures

The first chain version had 13 advance cells, 8 gap cells and buf_4 and inv_4 output drivers. At tt its advance was 3.6 ns, which scales to about 2.9 ns at ff_cold, and its output rise times were 0.82 ns (buf_4) and 0.78 ns (inv_4) into 200 fF, too close to 1 ns for the slow corners. The advance chain was lengthened to 16 cells, the gap chain shortened to 5 cells to keep the gap under 12 ns at ss_cold, and the drivers were changed to buf_8 and inv_8.

The chain version met its timing but cost 16 to 19 s of analysis per clock period alone at tt and about 27 s per period with the integrators in a modulator run, far above the 2 s per period that a full modulator run can afford. The cause was its 42 clkdlybuf4s50_1 cells. Each cell switches on its own and needs tens of time points per edge, and each of its MOSFETs carries the three body nodes of the kit models (rbodymod=1), which makes every time point expensive as well. The chains were replaced by one ramp stage on each side, with one slow edge per delay, and the buf_8 and inv_8 drivers by inv_6 and clkinv_4. This cut the MOSFET count from 510 to 134 and the iterations by a factor of 4.

The first ramp version used a clkinvlp_2 with a 0.82 pF capacitor and an inv_1 to square the ramp. It met the ranges at the corners, but in mismatch samples at ff_cold the spread of one side was 0.24 ns in gap and 0.11 ns in advance, and one sample reached a gap of exactly 5.00 ns. The clkinvlp_4 with twice the capacitance and an inv_2 reduced the spread to 0.15 ns and 0.07 ns. The ramp versions first drove p1, p2, p1a and p2a with clkinv_4, whose narrow pull-down fingers gave a fall of 0.92 ns in one mismatch sample at ss_hot. These four outputs are now driven by inv_6.

The first version of the testbench combined its failure check with max() over many arguments. The ngspice max() takes exactly two arguments, so the expression was rejected with an error message, the check was skipped and the figures were still printed. The testbench now sets every measure to a sentinel before measuring and counts the sentinels left in a loop, and it quits with status 1 if any remains.

The 1.65 pF ramp capacitors were sized at five corners with the nominal MIM capacitance. The sign-off corner ff_hot also takes the low MIM corner, and there the advance was 2.955 ns against the 3 ns limit (first whole sign-off run on a clean clone). The cause was the sizing, not the circuit: the delay scales with the ramp capacitance. The capacitors were enlarged to 32 um by 31.5 um, which gives 3.6 ns at ff_hot. The aim of keeping the gap under 12 ns and the advance under 8 ns at the slow corner was given up for this, as no requirement bounds them from above and the extra 2 ns is 0.4 % of a half period.
