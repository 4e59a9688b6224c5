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

# Runs a deck in the run folder and returns what ngspice printed. KLU
# misses some operating points that the default solver finds, so a deck
# with "option klu" whose operating point fails runs again without it.
proc run_deck {name text} {
    global env
    set output [deck_output $name $text]
    if {[string match "*\noption klu\n*" $text] && [regexp $session::op_failure $output]} {
        set output [deck_output $name [string map {"\noption klu\n" "\n"} $text]]
    }
    set log [file join $env(SIGNOFF_DIR) $name.log]
    if {[regexp -line $session::error_line $output line]} {
        fail "ngspice reported '$line' in $name; see $log"
    }
    return $output
}

proc deck_output {name text} {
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

# ----------------------------------------------------------------------------
# Interactive ngspice session
# ----------------------------------------------------------------------------
# A trim search runs its AC sweeps in one ngspice process, which loads the
# kit's models and parses the circuit once. The pins are then set by
# altering the DC values of their sources, which the operating point uses.
# Each step ends with an echoed marker, which tells where its output stops.
namespace eval session {
    variable channel    ""
    variable log        ""
    variable steps      0
    variable op_failure {stepping failed|Transient op failed|operating point could not be simulated}
    variable error_line {^.*(Error|error:|ERROR|failed|Timestep too small).*$}
}

proc session_open {name text} {
    global env
    set deck [file join $env(SIGNOFF_DIR) $name.cir]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    set session::log [open [file join $env(SIGNOFF_DIR) $name.log] w]
    set session::channel [open "|ngspice -p [list $deck] 2>@1" r+]
    fconfigure $session::channel -buffering line
    # KLU at its default pivot threshold of 1e-3 takes the DAC trees'
    # floating nodes for singular and fails about one operating point in
    # three, each then rerun under the default solver. A threshold of 0.01
    # found every one, with the same figures to the fourth digit.
    session_run "set num_threads=1\nset wr_singlescale\noption klu\noption pivrel=0.01"
}

# Runs commands and returns what ngspice printed for them. A step whose
# operating point fails under KLU runs again under the default solver.
proc session_run {commands} {
    set output [session_step $commands]
    if {[regexp $session::op_failure $output]} {
        set output [session_step "option sparse\n$commands\noption klu"]
    }
    if {[regexp -line $session::error_line $output line]} {
        fail "ngspice reported '$line' in the session"
    }
    return $output
}

proc session_step {commands} {
    set channel $session::channel
    if {$channel eq ""} { fail "no ngspice session is open" }
    set marker "step_done_[incr session::steps]"
    if {[catch {
        puts $channel $commands
        puts $channel "echo $marker"
    } message]} {
        fail "ngspice session ended early ($message)"
    }
    set output ""
    while {1} {
        if {[gets $channel line] < 0} {
            fail "ngspice session ended before '$marker'; see its log"
        }
        puts $session::log $line
        if {$line eq $marker} { break }
        append output $line\n
    }
    flush $session::log
    return $output
}

proc session_close {} {
    if {$session::channel eq ""} { return }
    catch {puts $session::channel quit}
    if {[catch {close $session::channel} message]} {
        puts $session::log "closing: $message"
    }
    close $session::log
    set session::channel ""
}
