# Magic extraction of one cell.  env: CELL (CELL.mag in cwd), MODE = lvs | pex, OUT (netlist path)
# Run from a scratch directory holding a copy of CELL.mag: .ext files are written to the cwd.
# Prints "EXTRACT_DONE" last (absent = the script died).
set cell $env(CELL)
set mode $env(MODE)
set out  $env(OUT)
if {![file exists $cell.mag]} { puts "ERROR: $cell.mag not in [pwd]"; quit -noprompt }
load $cell
select top cell
extract all
if {$mode eq "lvs"} {
    ext2spice lvs
    ext2spice -o $out
} elseif {$mode eq "pex"} {
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice subcircuit top on
    ext2spice -o $out
} else {
    puts "ERROR: MODE must be lvs or pex"
    quit -noprompt
}
puts "EXTRACT_DONE"
quit -noprompt
