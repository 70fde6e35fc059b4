# Magic full DRC of a layout cell.  env: TOP (cell name, found as TOP.mag in cwd or via magicrc addpath)
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_drc.tcl
# Output lines: "CHILD <name> <bbox>" per child cell, "RULE: <why> -> <boxes>", "TOP_ERROR_TILES n",
# "DRC_BOXES n", and "MAGIC_DRC_DONE" last (absent = the script died: a Tcl error ends batch mode silently).
set top $env(TOP)
if {![file exists $top.mag]} { puts "ERROR: $top.mag not in [pwd]"; quit -noprompt }
load $top
select top cell
# An unreadable subcell becomes an empty cell (with only a warning): list children and their sizes.
foreach c [cellname list children $top] {
    load $c
    select top cell
    puts "CHILD $c [box values]"
}
load $top
select top cell
drc style drc(full)
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] { puts "RULE: $why -> [llength $boxes]"; incr n [llength $boxes] }
puts "TOP_ERROR_TILES [drc list count total]"
puts "DRC_BOXES $n"
puts "MAGIC_DRC_DONE"
quit -noprompt
