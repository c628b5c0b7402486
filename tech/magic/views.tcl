# tech/magic/views.tcl: GDS and LEF of one cell from its .mag (architecture section 3).
# Run from the project's root:
#   CELL=NAME magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tech/magic/views.tcl
# Reads  build/mag/$CELL.mag (written by `vardo layout`).
# Writes build/gds/$CELL.gds (gds write) and build/lef/$CELL.lef (lef write; the site, class and
#        symmetry come from the .mag's LEFsite, LEFclass and LEFsymmetry properties, SIZE from
#        its FIXED_BBOX, pins from its port labels). The LEF's first line names its generator;
#        views/lef/$CELL.lef is a byte copy of it (tech/magic/commit_lef.sh), so [[rebuilt]]
#        compares the two as they are.
# Exits 1 on any failure: no CELL, a missing .mag, a Magic command that returns an error, an
# empty layout, or an output file not written.

proc views_fail {msg} {
    puts stderr "views.tcl: $msg"
    exit 1
}

proc views_main {} {
    if {![info exists ::env(CELL)] || $::env(CELL) eq ""} {
        views_fail "the environment variable CELL is not set"
    }
    set cell $::env(CELL)
    set mag [file join build mag $cell.mag]
    set gds [file join build gds $cell.gds]
    set lef [file join build lef $cell.lef]
    if {![file isfile $mag]} {
        views_fail "$mag does not exist (run `vardo layout $cell` first)"
    }
    file mkdir [file join build gds] [file join build lef]
    file delete -force $gds $lef

    drc off
    load [file rootname $mag]
    if {[cellname list self] ne $cell} {
        views_fail "loaded cell is '[cellname list self]', not $cell"
    }
    select top cell
    select area
    if {[llength [lindex [what -list] 0]] == 0} {
        views_fail "$mag holds no paint"
    }
    select clear
    if {[catch {property FIXED_BBOX} fixed] || $fixed eq ""} {
        views_fail "$mag has no FIXED_BBOX property"
    }

    gds write $gds
    lef write $lef

    foreach f [list $gds $lef] {
        if {![file isfile $f] || [file size $f] == 0} {
            views_fail "$f was not written"
        }
    }

    # The generator line goes first, so that the committed copy says who wrote it.
    set in [open $lef r]
    set body [read $in]
    close $in
    set out [open $lef w]
    puts $out "# $cell: written by tech/magic/views.tcl (Magic lef write) from build/mag/$cell.mag, which `vardo layout` wrote."
    puts -nonewline $out $body
    close $out
}

if {[catch {views_main} err]} {
    views_fail $err
}
quit -noprompt
