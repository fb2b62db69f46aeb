# Run inside Magic. CELLS names the kit cells (without the library prefix) and OUT the file
# to write. The extraction keeps junction areas and every coupling capacitance (cthresh 0).

proc kit_ports {kit cell} {
    set channel [open $kit r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    if {![regexp -line "^\\.subckt sky130_fd_sc_hd__$cell \\s*(.*)\$" $text -> ports]} {
        error "cell $cell is not in the kit's SPICE"
    }
    return [regexp -all -inline {\S+} $ports]
}

proc extract_cell {cell folder kit} {
    set full sky130_fd_sc_hd__$cell
    load $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag/$full.mag
    select top cell
    extract path $folder
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $full.spice

    set channel [open $folder/$full.spice r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    if {![regexp -line "^\\.subckt $full \\s*(.*)\$" $text -> ports]} {
        error "no subcircuit $full in the extraction"
    }
    if {[regexp -all -inline {\S+} $ports] ne [kit_ports $kit $cell]} {
        error "ports of $full differ from the kit's: $ports"
    }
    if {![regexp {\sad=} $text]} {
        error "extraction of $full has no junction areas"
    }
    return $text
}

set status 0
if {[catch {
    set out [file normalize $::env(OUT)]
    set folder [file dirname $out]/extract
    file mkdir $folder
    set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

    # Work in the extraction folder, because ext2spice looks for the .ext file there and
    # Magic would otherwise write next to the kit's own layout.
    cd $folder
    set text "* Extracted from the kit's layout by scripts/extract_cells.tcl in Magic.\n"
    foreach cell $::env(CELLS) {
        append text [extract_cell $cell $folder $kit]
    }
    set channel [open $out.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.tmp $out
} message]} {
    puts stderr "extract_cells: $message"
    set status 1
}
exit $status
