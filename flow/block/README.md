# Block proof (issue 6)

`make block` runs `run_block.sh`: our cells in a small sky130hd block through OpenROAD-flow-scripts
(`$FLOW_HOME`), to a routed, filled GDS, then sign-off of the merged GDS and OpenSTA. The scratch files go
to `build/block/` (ORFS `WORK_HOME` is `build/block/orfs`). The verdict is printed and written to
`reports/block.md`. The exit code is 0 only when every check passes.

| file | role |
|---|---|
| `armor_block.v` | the design: 12 flop slots of 4 (plain, scan, enable, scan+enable), 4 C-element voter slots of 4, an 8-bit counter, and parity trees |
| `armor_tiny.v` | pin-access probe: 4 × (tuff_1, celem2_1, celem2cg_1) (`DESIGN_NAME=armor_tiny BLOCK_REPORT=` flow/block/run_block.sh) |
| `config.mk`, `constraint.sdc` | ORFS design config and constraints (10 ns clock, 20 % I/O delay; `BLOCK_CLOCK_PERIOD` overrides the clock) |
| `run_block.sh` | the driver |
| `magic_drc.tcl`, `magic_extract.tcl` | Magic drc(full) and LVS extraction of the merged GDS |
| `pwr_netlist.tcl`, `netgen_lvs.tcl` | the flow's final netlist with supplies (from `6_final.odb`); netgen with our CDL and the kit's netlist |
| `sta.tcl` | OpenSTA on `6_final.v` with SPEF: WNS/TNS and, for each of our cells, whether every Liberty arc is an edge of every instance and every pin is timed |
| `metrics.py`, `report.py` | facts from the ORFS logs; the verdict and `reports/block.md` |

## Adding a cell

Each slot in `armor_block.v` names its cell once, on the line marked `// <- cell`. A slot whose cell has not
landed yet holds the kit cell with the same pins (`dfxtp_1`, `sdfxtp_1`, `edfxtp_1`, `sedfxtp_1`). To add the
cell, put its name on that line. The flow finds our cells by name (any `cells/*.sym` that is instanced at the
start of a line). It then builds their views (`make cells CELLS=...`) and passes the LEF, the GDS and the
Liberty to ORFS. They are also `DONT_USE` for synthesis, so that yosys never maps the counter's flops onto
them.

## Inputs

The inputs can be changed with these environment variables:
* `ARMOR_LIB`: default `lib/armorflop__tt_025C_1v80.lib`.
* `ARMOR_LEF_DIR`: default `build/`, the LEF next to the GDS that `make cells` wrote. The run warns when that
  LEF differs from the committed `lef/`.
* `NUM_CORES`: default `nproc`.
* `BLOCK_WORK`, `BLOCK_REPORT`: the scratch folder and the report file.

## Two fixes to the platform's KLayout tech

`run_block.sh` writes a run-time copy of the platform's KLayout tech to `build/block/`, with two fixes:
* DEF metal fill is mapped to the kit's fill layers (met1–met5 fill = 36/28, 41/28, 34/28, 51/28, 59/28). As
  shipped, the fill lands on n/28, where n is the LEF layer index. That is no sky130 layer, so no deck sees it.
* The block's own pins are also drawn on metN drawing (x/20). As shipped, they are written on the pin purpose
  (x/16) only. So the metal of a met3 I/O pin was missing beside the router's stub, and the KLayout deck
  flagged m3.6 (min area).

`OMP_WAIT_POLICY=PASSIVE` is set because spinning OpenMP threads made global placement take 100 s instead of
0.1 s on a busy machine.
