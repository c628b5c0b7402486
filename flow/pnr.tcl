source [file join [file dirname [info script]] routing_log.tcl]

# SETTINGS
# Sites from one vardo12_tap_1 to the next in a row: tmpl::tap_pitch_sites, which
# include/vardo/template.hpp derives from LU.2 and LU.3.
set tap_pitch_sites 65
set site vardo12_site
set site_width 0.46
set row_height 4.08
set margin_sites 5                  ;# die edge to core, left and right
set margin_rows 1                   ;# die edge to core, top and bottom
set placement_density 0.9
set placement_bins 8
set signal_layers met1-met4
set grt_congestion_iterations 50
set drt_end_iteration 19           ;# iterations 0 to 19
set drt_seed 42
set threads 3

proc fail {message} {
    puts stderr "pnr: $::block: $message"
    exit 1
}

proc setting {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        puts stderr "pnr: the environment variable $name is not set"
        exit 1
    }
    return $default
}

proc whole_number {name value} {
    if {![string is integer -strict $value] || $value < 1} {
        fail "$name must be a whole number above 0, not '$value'"
    }
    return $value
}

# Runs one step, times it and turns a Tcl error into a message that names the step.
proc step {name script} {
    set start [clock milliseconds]
    if {[catch {uplevel #0 $script} message]} {
        fail "$name failed: $message"
    }
    lappend ::step_times $name [expr {([clock milliseconds] - $start) / 1000.0}]
}

proc sites_of {inst} {
    return [expr {[[$inst getMaster] getWidth] / round($::site_width * [[ord::get_db_block] getDbUnitsPerMicron])}]
}

proc is_tap {inst} {
    return [string match TAP_* [$inst getName]]
}

proc write_report {path title header rows} {
    set channel [open $path w]
    puts $channel "# flow/pnr.tcl: $title"
    puts $channel $header
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

set block [setting BLOCK]
set netlist [setting NETLIST]
set sites [whole_number SITES [setting SITES]]
set rows [whole_number ROWS [setting ROWS]]
set out [setting OUT build/block/$block]
if {[info exists ::env(CELL_LEFS)]} {
    set cell_lefs $::env(CELL_LEFS)
} else {
    set cell_lefs [lsort [glob -nocomplain build/lef/vardo12_*_*.lef]]
}
set stop_after [setting STOP_AFTER route]
if {$stop_after ni {place route}} {
    fail "STOP_AFTER must be place or route, not '$stop_after'"
}
set step_times {}

set_thread_count $threads
file mkdir $out
foreach name {placed.odb placed.def final.odb final.def block.txt routing.txt steps.txt drc.rpt} {
    file delete -force [file join $out $name]
}

# LIBRARY
step read {
    if {![file isfile $netlist]} {
        fail "netlist $netlist does not exist"
    }
    if {[llength $cell_lefs] == 0} {
        fail "no cell LEF: CELL_LEFS is empty or build/lef holds none"
    }
    set tech_lef [setting PDK_ROOT]/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
    foreach lef [list $tech_lef views/lef/vardo12_site.lef {*}$cell_lefs] {
        if {![file isfile $lef]} {
            fail "$lef does not exist"
        }
        read_lef $lef
    }
    read_verilog $netlist

    # link_design names a cell without LEF only in its log, so the log is kept for our message.
    set link_failed [catch {tee -quiet -variable link_log "link_design $block"} link_message]
    puts -nonewline $link_log
    if {$link_failed} {
        if {[regexp {instance (\S+) LEF master (\S+) not found} $link_log -> instance master]} {
            fail "cell $master (instance $instance) has no LEF among [join $cell_lefs {, }]"
        }
        fail "link_design $block failed: $link_message"
    }
}

# FLOORPLAN
# The core starts on a whole site and a whole row from the die origin, so the cells' tracks
# fall on the block's tracks in every row, flipped or not.
step floorplan {
    set core_lx [expr {$margin_sites * $site_width}]
    set core_ly [expr {$margin_rows * $row_height}]
    set core_ux [expr {$core_lx + $sites * $site_width}]
    set core_uy [expr {$core_ly + $rows * $row_height}]
    set die [list 0 0 [expr {$core_ux + $core_lx}] [expr {$core_uy + $core_ly}]]
    initialize_floorplan -site $site -die_area $die -core_area [list $core_lx $core_ly $core_ux $core_uy]
    set made [llength [[ord::get_db_block] getRows]]
    if {$made != $rows} {
        fail "initialize_floorplan made $made rows, not $rows"
    }

    make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
    make_tracks met1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
    make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
    make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
    make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
    make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
}

# TAPS
# tapcell sets its taps 2 x distance apart in inner rows (distance apart in the first and last
# row) and staggers neighbouring rows by distance, so half the pitch is given. Every row end gets
# a tap as well (as endcap), because a staggered row would otherwise run a whole pitch before its
# first tap.
step taps {
    tapcell -tapcell_master vardo12_tap_1 -tap_prefix TAP_ \
        -endcap_master vardo12_tap_1 -endcap_prefix TAP_END_ \
        -distance [expr {$tap_pitch_sites * $site_width / 2.0}]

    set cell_sites 0
    set tap_sites 0
    foreach inst [[ord::get_db_block] getInsts] {
        if {[is_tap $inst]} {
            incr tap_sites [sites_of $inst]
        } else {
            incr cell_sites [sites_of $inst]
        }
    }
    set capacity [expr {$sites * $rows}]
    if {$cell_sites + $tap_sites > $capacity} {
        fail "cannot be placed: its cells take $cell_sites sites and its taps $tap_sites, but $rows rows of $sites sites hold $capacity"
    }
}

# POWER
step power {
    add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -pin_pattern {^VPB$}
    add_global_connection -net VGND -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -pin_pattern {^VNB$}
    global_connect
    set_voltage_domain -power VPWR -ground VGND
    define_pdn_grid -name core -pins met4
    add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
    add_pdn_stripe -grid core -layer met4 -width 1.60 -pitch 11.04 -offset 2.76
    add_pdn_connect -grid core -layers {met1 met4}
    pdngen
}

# PLACEMENT
step place {
    place_pins -hor_layers met3 -ver_layers met2
    # A block fuller than the usual target density is placed at its own utilisation.
    set utilisation [expr {$cell_sites / double($capacity - $tap_sites)}]
    set density [expr {min(1.0, max($placement_density, $utilisation))}]
    global_placement -skip_io -density $density -bin_grid_count $placement_bins
    place_pins -hor_layers met3 -ver_layers met2
    if {[catch {tee -quiet -variable dpl_log detailed_placement} dpl_message]} {
        puts -nonewline $dpl_log
        set unplaced [regexp -all -line {DPL-0035\]\s+\S+} $dpl_log]
        fail "cannot be placed: detailed placement left $unplaced instances without a legal site ($dpl_message)"
    }
    puts -nonewline $dpl_log
    filler_placement -prefix FILL_ vardo12_tap_1
    check_placement -verbose
}

# BLOCK REPORT
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
set site_dbu [expr {round($site_width * $dbu)}]
set counts [dict create cell 0 tap 0 fill 0]
set used [dict create cell 0 tap 0 fill 0]
set taps_in_row [dict create]
foreach inst [[ord::get_db_block] getInsts] {
    set kind [expr {[is_tap $inst] ? "tap" : [string match FILL_* [$inst getName]] ? "fill" : "cell"}]
    dict incr counts $kind
    dict incr used $kind [sites_of $inst]
    if {$kind eq "tap"} {
        set box [$inst getBBox]
        dict lappend taps_in_row [$box yMin] [expr {[$box xMin] / $site_dbu}]
    }
}
set widest_step 0
dict for {y columns} $taps_in_row {
    set columns [lsort -integer $columns]
    for {set i 1} {$i < [llength $columns]} {incr i} {
        set widest_step [expr {max($widest_step, [lindex $columns $i] - [lindex $columns $i-1])}]
    }
}
set die_box [[ord::get_db_block] getDieArea]
set core_sites [expr {$sites * $rows}]
write_report [file join $out block.txt] "floorplan and placement of $block" "item value" [list \
    [list die_um [format %.2fx%.2f [expr {[$die_box dx] / double($dbu)}] [expr {[$die_box dy] / double($dbu)}]]] \
    [list core_um [format %.2fx%.2f [expr {$sites * $site_width}] [expr {$rows * $row_height}]]] \
    [list rows $rows] \
    [list sites_per_row $sites] \
    [list cells [dict get $counts cell]] \
    [list cell_sites [dict get $used cell]] \
    [list taps [dict get $counts tap]] \
    [list fill_taps [dict get $counts fill]] \
    [list cell_density [format %.3f [expr {[dict get $used cell] / double($core_sites)}]]] \
    [list cell_and_tap_density [format %.3f [expr {([dict get $used cell] + [dict get $used tap]) / double($core_sites)}]]] \
    [list widest_tap_step_sites $widest_step] \
    [list rows_without_tap [expr {$rows - [dict size $taps_in_row]}]]]

write_db [file join $out placed.odb]
write_def [file join $out placed.def]
if {$stop_after eq "place"} {
    puts "pnr: $block: placed, $out/placed.odb written"
    exit 0
}

# ROUTING
set_routing_layers -signal $signal_layers
step global_route {
    global_route -congestion_iterations $grt_congestion_iterations -verbose
}

step detailed_route {
    tee -variable drt_log [list detailed_route -droute_end_iter $drt_end_iteration -or_seed $drt_seed \
        -output_drc [file join $out drc.rpt] -verbose 1]
}

if {[catch {violations_by_iteration $drt_log} iterations]} {
    fail "the router's log cannot be read: $iterations"
}
set final ""
set report_rows {}
foreach {number flow count} $iterations {
    lappend report_rows [list $number [string map {" " _} $flow] [expr {$count eq "" ? "-" : $count}]]
    if {$count ne ""} {
        set final $count
    }
}
write_report [file join $out routing.txt] \
    "detailed routing of $block, seed $drt_seed, iterations 0 to $drt_end_iteration at most" \
    "iteration flow violations" $report_rows

step write {
    write_db [file join $out final.odb]
    write_def [file join $out final.def]
}

set report_rows {}
foreach {name seconds} $step_times {
    lappend report_rows [list $name $seconds]
}
write_report [file join $out steps.txt] "wall time of each step of $block on $threads threads" \
    "step seconds" $report_rows

if {$final == 0} {
    puts "pnr: $block: routed with no violation, reports in $out"
} else {
    puts "pnr: $block: $final routing violations remain after [expr {[llength $iterations] / 3}] iterations, reports in $out"
}
