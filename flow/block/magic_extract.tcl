# Magic LVS extraction of a merged GDS.  env: GDS, TOP, OUT (SPICE file).  Run from a scratch directory
# (.ext files land in the cwd).  Prints "EXTRACT_DONE" last (absent = the script died).
gds read $env(GDS)
load $env(TOP)
select top cell
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract no adjust
extract all
ext2spice lvs
ext2spice -o $env(OUT)
puts "EXTRACT_DONE"
quit -noprompt
