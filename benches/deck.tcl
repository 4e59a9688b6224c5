# ============================================================================
# deck.tcl -- deck writing and ngspice runs for command benches
# ============================================================================

proc fail {message} {
    global argv0
    puts stderr "[file tail $argv0]: $message"
    exit 1
}

proc require_env {names} {
    global env
    foreach name $names {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
}

# Header of a deck: corner, cells, the macro's netlists and parameters
proc deck_head {title files params} {
    global env root
    set text "* $title\n"
    append text ".include $env(SIGNOFF_HEADER)\n"
    append text ".include $env(SIGNOFF_NETLIST)\n"
    foreach file $files {
        append text ".include [file join $root $file]\n"
    }
    dict for {name value} $params {
        append text ".param $name = $value\n"
    }
    return $text
}

# Runs a deck in the run folder and returns what ngspice printed
proc run_deck {name text} {
    global env
    set deck [file join $env(SIGNOFF_DIR) $name.sp]
    set log  [file join $env(SIGNOFF_DIR) $name.log]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice failed on $name ($message); see $log"
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    if {[regexp -line {^.*(Error|error:|ERROR|failed|Timestep too small).*$} $output line]} {
        fail "ngspice reported '$line' in $name; see $log"
    }
    return $output
}

# The value that a deck printed under a name
proc printed {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value]} {
        fail "no $name in the run's output"
    }
    if {![string is double -strict $value]} {
        fail "$name is '$value', not a number"
    }
    return $value
}
