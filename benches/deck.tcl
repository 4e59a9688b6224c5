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

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------
# Once the core is drawn, the cells netlist that signoff writes holds its
# extraction. Returns the number of wiring capacitors of volgmlp_core and
# their sum in farads, or an empty list where the netlist has no core.
proc extracted_core {} {
    global env
    set handle [open $env(SIGNOFF_NETLIST) r]
    set inside 0
    set found  0
    set count  0
    set total  0.0
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+volgmlp_core\s} $line]} {
            set inside 1
            set found  1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^Cw\S*\s+\S+\s+\S+\s+(\S+)} $line -> value]} {
            if {![string is double -strict $value]} {
                close $handle
                fail "wiring capacitor '$line' of volgmlp_core has no plain value"
            }
            incr count
            set total [expr {$total + $value}]
        }
    }
    close $handle
    if {!$found} { return {} }
    return [list $count $total]
}

# Says which core the bench simulates, as a note and a figure
proc report_core {} {
    set core [extracted_core]
    if {$core eq ""} {
        puts "note: volgmlp_core is simulated from its schematic with estimated wire loads"
        puts "core_wiring_pf = 0"
    } else {
        lassign $core count total
        puts "note: volgmlp_core is simulated from its layout extraction, $count wiring capacitors"
        puts [format "core_wiring_pf = %.3f" [expr {$total * 1e12}]]
    }
}

# Header of a deck: corner, cells, the macro's netlists and parameters.
# The schematic of the core is left out where the cells hold its extraction.
proc deck_head {title files params} {
    global env root
    set text "* $title\n"
    append text ".include $env(SIGNOFF_HEADER)\n"
    append text ".include $env(SIGNOFF_NETLIST)\n"
    set drawn [expr {[extracted_core] ne ""}]
    foreach file $files {
        if {$drawn && $file eq "netlist/volgmlp_core.spice"} { continue }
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
