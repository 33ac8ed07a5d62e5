# Crossings

The three sign-off corners pair the slow process with a low supply, high passives and -40 C, and the fast process with a high supply, low passives and 85 C. The ranges also allow the crossings below, where a block can lose margin that no sign-off corner shows. Each block's shortest bench runs once at each of them, outside CI, with the mismatch samples that its rows carry (8 for the phase generator and for the trim DAC's positive-step row).

| Crossing | Process | vdda, vddd | Temperature | Resistors and MIM |
|---|---|---|---|---|
| ss_hot | ss | 1.71 V | 85 C | high |
| ff_cold | ff | 1.89 V | -40 C | low |
| ff_cold_low_supply | ff | 1.71 V | -40 C | low |
| ss_low_passives | ss | 1.71 V | -40 C | low |
| ff_high_passives | ff | 1.89 V | 85 C | high |

The corners are defined in crossings/crossings.toml, which includes signoff/elvasi.toml and so its rows and limits. `make crossings` runs `signoff sim crossings/crossings.toml BENCHES --schematic --corner CROSSING --at temp=T -j 2 --out build/signoff/crossings-CROSSING` for each crossing, then `make headroom`. All figures below are from the schematic.

## Results

Worst value of each row, over the mismatch samples where the row has them.

| Row | Limit | ss_hot | ff_cold | ff_cold_low_supply | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|
| settling (ns), read differentially | at most 400 | 224.5 | 129.1 | 130.0 | 152.2 | 202.3 |
| stability (deg) | at least 60 | 77.64 | 71.77 | 71.83 | 72.01 | 77.37 |
| phase_gap (ns) | at least 5 | 14.11 | 5.56 | 6.51 | 10.69 | 8.06 |
| phase_advance (ns) | at least 3 | 7.90 | 3.37 | 4.58 | 7.52 | 4.39 |
| phase_overlap (ns) | at least 3 | 14.00 | 5.38 | 6.32 | 10.51 | 7.94 |
| phase_edge (ns) | at most 1 | 0.698 | 0.516 | 0.598 | 0.801 | 0.505 |
| bias_pb (%) | -0.5 to 0.5 | -0.034 | -0.029 | -0.084 | -0.102 | 0.021 |
| bias_pb_low (%) | -0.5 to 0.5 | -0.043 | -0.044 | -0.092 | -0.113 | 0.008 |
| bias_pb_high (%) | -0.5 to 0.5 | -0.010 | -0.011 | -0.064 | -0.072 | 0.033 |
| trim_step (nA) | 23.75 to 26.25 | 24.88 to 25.03 | 24.95 to 24.96 | 24.73 to 24.74 | 24.67 to 24.68 | 25.11 to 25.26 |
| trim_step_positive (nA) | at least 0 | 23.48 | 22.76 | 22.55 | 22.73 | 23.59 |
| trim_zero (nA) | -5 to 5 | 0.41 | 0.23 | 0.23 | 0.41 | 0.25 |
| dac_level1 (uA) | 12.4625 to 12.5375 | 12.4988 | 12.4991 | 12.4982 | 12.4972 | 12.5007 |
| dac_level2 (uA) | 6.23125 to 6.26875 | 6.2494 | 6.2496 | 6.2491 | 6.2486 | 6.2503 |
| comparator_resolution (nA) | at most 20 | 2 | 2 | 2 | 2 | 2 |
| comparator_decision (ns) | at most 5 | 3.927 | 2.166 | 2.812 | 4.323 | 2.462 |
| comparator_offset (nA) | -1100 to 1100 | -302.1 to 419.9 | -349.8 to 494.0 | -360.9 to 511.2 | -635.8 to 590.2 | -291.7 to 410.4 |
| track_min_v (V), no row | at least 0.5 | 0.626 | 0.665 | 0.663 | 0.696 | 0.594 |
| overlap_ns of d and db, no row | above 0 | 0.63 | 0.30 | 0.42 | 0.62 | 0.35 |

The comparator's rows come from the present latch (doc/notes/comparator.md), run at each crossing with `signoff sim crossings/crossings.toml comparator comparator_offset --schematic --corner CROSSING --at temp=T -j 1`, the command that `make crossings` gives for these two benches, with 30 fF of read wire on each pin. The other rows come from `signoff sim crossings/crossings.toml bias trim dac phases settling stability --schematic --corner CROSSING --at temp=T -j 2` on the commit "Whole-modulator benches at the default trtol, since trtol 15 stepped across the latch's regeneration and turned decisions; transfer fails on a decision against cell c's held state", the same benches as `make crossings`. The settling row now reads cell a's output differentially; the first `make crossings` run read one side (219.1, 71.9, 65.9, 225.9 and 90.5 ns). The other rows repeat that first run's figures. The latch with a triode tracking source that preceded it decided in 8.66 ns at ss_hot, gave -1103.5 nA for sample 6 at ff_cold and let the pins fall to 0.297 V at ss_low_passives. With the tracking current taken from the bias mirror and a PMOS half switched on slowly when p2 falls, the slowest decision is 4.32 ns at ss_low_passives, which matches ss_cold because the comparator holds no MIM capacitor, and the widest offset is -635.8 nA there. The comparator_decision_hot row stays in CI at ss_cold and 85 C, the ss_hot crossing. The ff_cold offset case, whose 8 samples would add 13 core-minutes to CI, stays a run of `make crossings`.

Every row holds at every crossing. The phase generator is thinnest at ff_cold, where the fast process and the low MIM capacitance shorten the ramp delays, and its 5.56 ns of gap is the smallest margin in the table. Settling is slowest where the slow process meets 85 C and the high capacitance of the memory MIMs (ss_hot). The extracted first integrator at the crossings is tabled in doc/notes/integrator1.md (150.6 to 237.6 ns).

## Headroom

`make headroom` runs benches/headroom.sp with `--schematic` at the three sign-off corners at -40, 27
and 85 C and at each crossing (build/signoff/headroom and build/signoff/headroom-CROSSING). It
prints the smallest Vds - Vdsat of every biased device group of the first integrator at the peak
state, and of the second integrator's regulating amplifiers, against the 100 mV budget of the plan.
Its table and the mends that it led to are in doc/notes/integrator1.md. Every group keeps 100 mV
or more at every case except the copy cascodes, which keep 58.2 mV at ss_hot (listed in
signoff/pending). The tightest of the rest are the regulating amplifiers' tails at ss_low_passives
(108.7 mV) and their feedback devices at ss_hot (100.1 mV).
