# Detailed routing iterations read from the text that detailed_route prints, as a flat list
# {iteration flow violations ...}. The router numbers its iterations from 0 and skips some when
# nothing has changed (flow "skip", no count). Any other shape of log is an error.
proc violations_by_iteration {log} {
    set iterations {}
    set iteration -1
    set counted 1
    foreach line [split $log "\n"] {
        set skipped [regexp {Skipping iteration (\S+)} $line -> number]
        set started [regexp {Start (\S+?)(?:st|nd|rd|th) ([a-z ]+) iteration} $line -> number flow]
        if {$skipped || $started} {
            if {!$counted} {
                error "iteration $iteration printed no violation count"
            }
            if {![string is integer -strict $number] || $number != $iteration + 1} {
                error "iteration '$number' follows iteration $iteration"
            }
            set iteration $number
            if {$skipped} {
                lappend iterations $iteration skip ""
            } else {
                set counted 0
                set current_flow $flow
            }
        } elseif {[regexp {Number of violations\s*=(.*)$} $line -> count]} {
            set count [string trimright [string trim $count] .]
            if {$iteration < 0} {
                error "violation count before the first iteration: [string trim $line]"
            }
            if {$counted} {
                error "iteration $iteration printed a second violation count"
            }
            if {![string is integer -strict $count] || $count < 0} {
                error "violation count '$count' is not a whole number"
            }
            lappend iterations $iteration $current_flow $count
            set counted 1
        }
    }
    if {$iteration < 0} {
        error "no detailed routing iteration in the log"
    }
    if {!$counted} {
        error "iteration $iteration printed no violation count"
    }
    return $iterations
}
