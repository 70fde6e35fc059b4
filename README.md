# armorflop-retarget

A SKY130 library of radiation-hardened flip-flops (DUT-FF and DUR-FF of Yan et al., re-sized for SKY130) and
the tool that draws them: `armorflop`, a Rust command line that turns a symbolic stick source
(`cells/NAME.sym`, format in [docs/sym.md](docs/sym.md)) into a signed-off cell on the 2.72 um
`sky130_fd_sc_hd` template (0.46 um site `unithd`, 0.48 um met1 rails, li1 pins, areaid.standardc,
nfet_01v8 / pfet_01v8_hvt). It keeps every listed sense pair at least the keep-apart distance apart and keeps
matched devices matched.

## Set-up and main job
On a machine with the tools (`magic`, `netgen`, `klayout`, `ngspice`, `cargo`) and the kit in `$PDK_ROOT`:

    make            # checks/installs what is missing, builds the tool, rebuilds every cell into build/

## Test command

    make test       # cargo tests, then per cell: DRC x4, LVS, device check, pairs, match, GDS-vs-mag XOR,
                    # committed LEF, schematic function at tt, and damaged copies that each check must catch

`.ci/run` runs `make` then `make test`; the last line is `cells: N passed, N failed`.

## The flow, step by step

    armorflop route cells/NAME.sym --template hd272 -o build/     # -> build/NAME.sym.route (grid maze router)
    armorflop compact build/NAME.sym.route --keep-apart pairs/NAME.pairs   # -> build/NAME.layout
    armorflop emit build/NAME --mag --gds --lef                   # -> build/NAME.{mag,gds,lef}
    armorflop pairs build/NAME.mag      # distance per listed pair (from the layout alone); fails below the limit
    armorflop match build/NAME.mag      # each matched group: W, L, orientation, diffusion extents, contacts
    flow/signoff.sh NAME                # DRC (Magic drc(full) and the kit's sky130A_mr.drc, between taps and in
                                        # a 2x2 array with a flipped row), LVS against cdl/NAME.cdl, device check
    make views                          # copy the regenerated LEF into lef/ (committed; `make test` compares)

Every step writes its output through a temporary file and renames it only when complete: a failing step leaves
nothing under its target name. Bad input gets `file:line:col: cause` and a non-zero exit.

## Layout of the repository
| path | what |
|---|---|
| `src/` | the tool: `sym` (format), `rules` (rule table), `route`, `geom` (symbolic shapes), `compact`, `layout`, `emit/{mag,gds,lef}`, `magread` + `check` (pairs, match) |
| `rules/hd272.toml` | template and every rule the tool uses, under the kit's rule names; a missing or unknown rule is an error |
| `cells/NAME.sym` | symbolic sources |
| `cdl/NAME.cdl` | hand-written schematics, the LVS reference |
| `pairs/NAME.pairs` | keep-apart lists |
| `lef/` | committed LEF views |
| `flow/` | sign-off scripts (Magic Tcl, KLayout, netgen), damaged-copy maker, test suite |
| `char/` | simulation drivers (schematic function test) |
| `tests/cases/` | inputs the project wrote for its own tests |

## Dependencies and why
| dependency | why |
|---|---|
| `gds21` 3.0.0-pre.2 | GDS writer (requested); plain data types |
| `lef21` 3.0.0-pre.2 | LEF writer (requested) |
| `toml` 0.8 | rule table parser; keeps spans so errors can name a line |
| Magic, netgen, KLayout, ngspice | sign-off and simulation, from the machine; the kit's own decks and set-up files are used where they lie |

## Cells
| cell | function |
|---|---|
| `celem2_1` | 2-input C-element |
| `celem2cg_1` | clock-gated 2-input C-element |
| `tuff_1` | unhardened master-slave D flip-flop, captures on the rising edge of CLK (reference) |

All flip-flops capture on the **rising** edge of CLK (drop-in beside `sky130_fd_sc_hd__dfxtp_1`).
