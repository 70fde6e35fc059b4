# The flow's final netlist with supply connections (for LVS).  env: ODB, OUT.
read_db $::env(ODB)
write_verilog -include_pwr_gnd $::env(OUT)
puts "PWR_NETLIST_DONE"
