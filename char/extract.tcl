# R+C extraction for characterisation (Magic).  env: CELL, OUT (netlist path), and either
#   SRC=mag  (CELL.mag in the cwd)   or   SRC=<gds file> (the kit library; CELL read from it).
# Run from a scratch directory: .ext/.sim/.nodes/.res.ext files are written to the cwd.
# ext2spice cthresh 0 / rthresh 0 keeps every coupling and ground capacitance; extresist splits the nets
# into resistor networks (tolerance 10).  Prints EXTRACT_DONE last.
set cell $env(CELL)
set out $env(OUT)
if {$env(SRC) eq "mag"} {
    if {![file exists $cell.mag]} { puts "ERROR: $cell.mag not in [pwd]"; quit -noprompt }
    load $cell
} else {
    gds noduplicates true
    gds readonly true
    gds read $env(SRC)
    load $cell
}
select top cell
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice subcircuit top on
ext2spice -o $out
puts "EXTRACT_DONE"
quit -noprompt
