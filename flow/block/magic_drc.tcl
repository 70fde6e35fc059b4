# Magic drc(full) of a merged GDS.  env: GDS (file), TOP (top cell).   Run from a scratch directory:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_drc.tcl
# Prints "RULE: <why> -> <boxes>", "TOP_ERROR_TILES n" (drc list count total: the top cell with every
# interaction), "DRC_BOXES n", and "MAGIC_DRC_DONE" last (absent = the script died).
gds read $env(GDS)
load $env(TOP)
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] { puts "RULE: $why -> [llength $boxes]"; incr n [llength $boxes] }
puts "TOP_ERROR_TILES [drc list count total]"
puts "DRC_BOXES $n"
puts "MAGIC_DRC_DONE"
quit -noprompt
