package require Tcl 8.6
package provide files 1.0

namespace eval files {}

# WHOLE FILE
proc files::slurp {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}
