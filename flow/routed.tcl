read_db $env(RESULTS)/6_final.odb

# ANTENNAS
check_antennas

# UNROUTED NETS
# A signal net with two or more pins and no wire counts.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "unrouted_nets = $unrouted"

# PARASITICS
# Every margin here grows with delay, so the timing runs take the kit's minimum RC rules rather
# than the flow's typical ones. STA reads extracted parasitics only from a SPEF.
define_process_corner -ext_model_index 0 min
extract_parasitics -ext_model_file $env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre
write_spef $env(SPEF)
