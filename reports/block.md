# Block proof (issue 6)

Written by `make block` (flow/block/run_block.sh, flow/block/report.py) on 2026-12-16T05:13Z; do not edit by hand.

Design `flow/block/armor_block.v`: a scan-chained, enable-gated register bank (12 flop slots of 4) with an 8-bit counter and C-element voters, through OpenROAD-flow-scripts on sky130hd with our LEF, Liberty (`lib/armorflop__tt_025C_1v80.lib`) and GDS; 8 cores.

## Verdict

| check | value | |
|---|---|---|
| detailed routing violations | 0 | pass |
| pin-access failures (DRT-0073) | 0 | pass |
| Magic drc(full) errors (tiles / boxes) | 0 / 0 | pass |
| KLayout sky130A_mr.drc (feol, beol, offgrid) errors | 0 | pass |
| netgen LVS, merged GDS vs final netlist | match | pass |
| STA: every arc of our cells found, every pin timed | yes | pass |
| timing met at 10.000 ns (setup / hold WNS, ns) | 0.193 / 0.482 | pass |
| run time within 15 min (s) | 195.8 | pass |
| LEF used = committed lef/ | yes | pass |

## Our cells

| cell | instances | Liberty arcs | arcs missing | untimed pins | worst setup slack at its pins (ns) | worst hold slack (ns) |
|---|---|---|---|---|---|---|
| celem2_1 | 8 | 2 | 0 | 0 | 5.157 | 1.339 |
| celem2cg_1 | 8 | 3 | 0 | 0 | 0.193 | 1.323 |
| tuff_1 | 4 | 4 | 0 | 0 | 2.352 | 1.363 |

## Block

| item | value |
|---|---|
| clock | core_clock, period 10.000 ns, propagated (routed tree, SPEF from the flow) |
| setup WNS / TNS (ns) | 0.193 / 0.000 |
| hold WNS / TNS (ns) | 0.482 / 0.000 |
| die / core area (um^2) | 8053.27 / 7330.78 |
| cell area (um^2), utilisation | 4814.62, 0.656767 |
| instances without fill | 415 |
| routed wire length (um), vias | 8152, 2183 |
| antenna-violating nets | 0 |
| metal fill shapes (met1-met5 fill, x/28) | 1733 |
| LVS devices (layout / netlist), nets | 316 / 316, 333 / 333 |

| instance class | count | area (um^2) |
|---|---|---|
| clock_buffer | 117 | 1495.18 |
| clock_inverter | 6 | 43.792 |
| fill_cell | 469 | 2516.16 |
| multi_input_combinational_cell | 127 | 1662.84 |
| sequential_cell | 56 | 1391.33 |
| tap_cell | 99 | 123.869 |
| timing_repair_buffer | 10 | 97.5936 |

## Run time (s, wall)

| stage | s |
|---|---|
| 1_1_yosys_canonicalize | 0.5 |
| 1_2_yosys | 2.3 |
| 1_synth | 1.1 |
| 2_1_floorplan | 1.1 |
| 2_2_floorplan_macro | 0.9 |
| 2_3_floorplan_tapcell | 1.1 |
| 2_4_floorplan_pdn | 1.1 |
| 3_1_place_gp_skip_io | 1.3 |
| 3_2_place_iop | 1.1 |
| 3_3_place_gp | 1.6 |
| 3_4_place_resized | 1.0 |
| 3_5_place_dp | 1.2 |
| 4_1_cts | 4.5 |
| 5_1_grt | 26.4 |
| 5_2_route | 102.3 |
| 5_3_fillcell | 0.8 |
| 6_1_fill | 1.0 |
| 6_1_merge | 2.2 |
| 6_report | 3.2 |
| **ORFS total** | 178.8 |
| Magic drc(full) | 9.8 |
| KLayout deck | 15.9 |
| extraction + netgen LVS | 5.1 |
| OpenSTA | 1.0 |
| sign-off (the four above, in parallel) | 15.9 |
| **total** | 195.8 |
