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
