package require Tcl 8.6
package provide coupling 1.0

namespace eval coupling {
    namespace export value parse node_net between table
}

# SPICE NUMBERS
# A capacitor value in farads, with the usual scale suffixes and an optional
# trailing unit (5.3e-16, 0.53f, 0.53fF, 530a).
proc coupling::value {token} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set token [string tolower $token]
    if {$token in {nan inf -inf +inf}} {
        error "'$token' is not a capacitance"
    }
    if {[string is double -strict $token]} {
        return [expr {double($token)}]
    }
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $token -> number suffix]} {
        error "'$token' is not a capacitance"
    }
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$number * $scale}]
        }
    }
    if {$suffix eq "" || $suffix eq "f"} {
        return [expr {double($number)}]
    }
    error "'$token' is not a capacitance"
}

# NET OF A NODE
# Magic writes a net's name as labelled, or with the instance path in front
# (xdut/xint2/s2, xint2.s2), and in rc extraction a net's other pieces as
# NET__N. All of these are the net itself.
proc coupling::node_net {node} {
    set node [string tolower $node]
    set node [lindex [split $node /.] end]
    regsub {__\d+$} $node {} node
    regsub {#$} $node {} node
    return $node
}

# CAPACITORS OF A NETLIST
# Returns the nets that the netlist names and every capacitor between two
# of them, as {nets {{net net farads} ...}}. Continuation lines are joined and
# comments dropped. A capacitor line that cannot be read is an error, never
# skipped, because a dropped line would read as less coupling.
proc coupling::parse {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {error "continuation with nothing before it: '$line'"}
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }

    set nets [dict create]
    set capacitors {}
    foreach line $lines {
        regsub {\s;.*$|\$.*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {[string index $first 0] eq "."} {
            if {$first eq ".subckt"} {
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {dict set nets [node_net $word] 1}
                }
            }
            continue
        }
        set plain [lsearch -all -inline -not -glob $words *=*]
        if {[string first [string index $first 0] cdefghijklmqrsvwxyzab] < 0} {
            error "line cannot be read: '$line'"
        }
        if {[string index $first 0] eq "c"} {
            if {[llength $plain] < 4} {
                error "capacitor line cannot be read: '$line'"
            }
            lassign $plain name a b farads
            set farads [value $farads]
            set a [node_net $a]
            set b [node_net $b]
            dict set nets $a 1
            dict set nets $b 1
            lappend capacitors [list $a $b $farads]
        } else {
            # device terminals, the model name among them, mark their nets
            foreach word [lrange $plain 1 end] {dict set nets [node_net $word] 1}
        }
    }
    return [list [dict keys $nets] $capacitors]
}

# Total capacitance between two nets, whichever way round it was written.
proc coupling::between {capacitors first second} {
    set total 0.0
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        if {($a eq $first && $b eq $second) || ($a eq $second && $b eq $first)} {
            set total [expr {$total + $farads}]
        }
    }
    return $total
}

# COUPLING TABLE
# Farads from each aggressor net into each victim net, as a dict of victim,
# aggressor and value. A net missing from the netlist is an error.
proc coupling::table {text victims aggressors} {
    lassign [parse $text] nets capacitors
    set table [dict create]
    foreach net [concat $victims $aggressors] {
        if {[lsearch -exact $nets [string tolower $net]] < 0} {
            error "net $net is not in the netlist"
        }
    }
    foreach victim $victims {
        foreach aggressor $aggressors {
            dict set table $victim $aggressor [between $capacitors [string tolower $victim] [string tolower $aggressor]]
        }
    }
    return $table
}
