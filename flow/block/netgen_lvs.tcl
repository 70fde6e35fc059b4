# netgen LVS: extracted layout vs the flow's final netlist (powered Verilog) with our hand-written CDL and
# the kit's cell netlist.  env: LAYOUT (extracted SPICE), VERILOG (powered netlist), TOP, CDLS (our CDL
# files), KIT_SPICE, SETUP (kit netgen setup), OUT (report; OUT.json beside it).
# Run: MAGIC_EXT_USE_GDS=1 netgen -batch source netgen_lvs.tcl   (the setup then ignores fill and tap cells)
set c1 [readnet spice $env(LAYOUT)]
set c2 [readnet spice $env(KIT_SPICE)]
foreach f $env(CDLS) { readnet spice $f $c2 }
readnet verilog $env(VERILOG) $c2
lvs "$c1 $env(TOP)" "$c2 $env(TOP)" $env(SETUP) $env(OUT) -json
puts "NETGEN_DONE"
