# OpenSTA on the routed block with our Liberty.   sta -no_init -exit sta.tcl
# env: KIT_LIB, ARMOR_LIB, RES (ORFS results folder: 6_final.v .sdc .spef), TOP, ARMOR_CELLS
# Prints "STA_<key> <values>" lines and "STA_DONE" last:
#   STA_clock <name> <period ns>, STA_setup_wns / STA_setup_tns / STA_hold_wns / STA_hold_tns (ns),
#   STA_check_setup <warning lines>, STA_unannotated_nets <n> (parasitics missing),
#   STA_cell <cell> <instances> <library arcs> <arcs missing on instances> <untimed pins> <worst setup slack at
#     its pins> <worst hold slack>  -- "found" means: every library arc of the cell is an edge of every instance
#     in the timing graph, and every signal pin of every instance lies on a constrained path (finite slack).
read_liberty $::env(KIT_LIB)
read_liberty $::env(ARMOR_LIB)
read_verilog $::env(RES)/6_final.v
link_design $::env(TOP)
read_sdc $::env(RES)/6_final.sdc
read_spef $::env(RES)/6_final.spef
set_propagated_clock [all_clocks]

foreach clk [all_clocks] {
    puts "STA_clock [get_full_name $clk] [format %.3f [get_property $clk period]]"
}
# check_setup: unconstrained endpoints, unclocked registers, loops, multiple clocks...
sta::redirect_string_begin
check_setup -verbose
set cs [sta::redirect_string_end]
proc count_lines {s} { set n 0; foreach l [split $s "\n"] { if {[string trim $l] ne ""} { incr n } }; return $n }

report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
proc report_value {args} {   ;# last word of a report line, e.g. "worst slack max 1.335"
    sta::redirect_string_begin
    {*}$args
    return [lindex [string trim [sta::redirect_string_end]] end]
}
puts "STA_setup_wns [report_value report_worst_slack -max -digits 3]"
puts "STA_setup_tns [report_value report_tns -max -digits 3]"
puts "STA_hold_wns [report_value report_worst_slack -min -digits 3]"
puts "STA_hold_tns [report_value report_tns -min -digits 3]"

proc fmt {x} { if {$x eq "INF" || $x > 1e20} { return INF } ; return [format %.3f $x] }
foreach cell $::env(ARMOR_CELLS) {
    set lcs [get_lib_cells -quiet */$cell]
    if {[llength $lcs] == 0} { puts "STA_cell $cell 0 0 - - - -"; continue }
    set arcs {}
    foreach e [concat {*}[get_timing_edges -of_objects [lindex $lcs 0]]] {
        # full name "cell FROM -> TO", one per arc set (setup, hold, width, clk->Q, combinational)
        lappend arcs [lrange [get_property $e full_name] 1 end]
    }
    set insts [get_cells -quiet -hierarchical -filter "ref_name == $cell"]
    set missing 0; set untimed 0; set wmax INF; set wmin INF
    foreach inst $insts {
        set iname [get_full_name $inst]
        set have {}
        foreach e [concat {*}[get_timing_edges -of_objects $inst]] {
            set f [get_property $e full_name]   ;# "inst/FROM -> inst/TO role"
            lappend have "[lindex [split [lindex $f 0] /] end] -> [lindex [split [lindex $f 2] /] end]"
        }
        foreach a $arcs {
            if {[lsearch -exact $have $a] < 0} { incr missing; puts "arc missing: $iname $a" }
        }
        foreach p [get_pins -of_objects $inst] {
            set pn [get_property $p lib_pin_name]
            if {[lsearch -exact {VPWR VGND VPB VNB} $pn] >= 0} { continue }
            if {[get_property $p direction] ni {input output}} { continue }  ;# internal, e.g. IQ
            set smax [get_property $p slack_max]
            set smin [get_property $p slack_min]
            if {[fmt $smax] eq "INF" || [fmt $smin] eq "INF"} { incr untimed; puts "untimed pin: $iname/$pn"; continue }
            if {$wmax eq "INF" || $smax < $wmax} { set wmax $smax }
            if {$wmin eq "INF" || $smin < $wmin} { set wmin $smin }
        }
    }
    puts "STA_cell $cell [llength $insts] [llength $arcs] $missing $untimed [fmt $wmax] [fmt $wmin]"
}
puts "STA_check_setup [count_lines $cs]"
puts $cs
puts "STA_DONE"
