# ============================================================================
# spice.tcl -- SPICE parameters, subcircuits and flattening
# ============================================================================

package require Tcl 8.5
package provide spice 1.0

namespace eval spice {
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable functions {sqrt max min abs exp log pow}
}

# ============================================================================
# Numbers and expressions
# ============================================================================

proc spice::number {text} {
    variable scales
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} \
            $text -> mantissa suffix]} {
        error "spice::number: '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {double($mantissa) * [dict get $scales $suffix]}]
}

# Evaluates a SPICE expression with the values in the dict params.
proc spice::evaluate {text params} {
    variable functions
    set text [string trim $text]
    if {[string index $text 0] eq "'" || [string index $text 0] eq "\{"} {
        set text [string range $text 1 end-1]
    }
    set tcl ""
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set rest [string range $text $position end]
        if {[regexp -nocase {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?(?:meg|[tgkmunpf])?[a-z]*} $rest token]} {
            append tcl [number $token]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*} $rest token]} {
            set after [string trimleft [string range $rest [string length $token] end]]
            if {[string index $after 0] eq "("} {
                if {[string tolower $token] ni $functions} {
                    error "spice::evaluate: unknown function '$token' in '$text'"
                }
                append tcl [string tolower $token]
            } elseif {[dict exists $params [string tolower $token]]} {
                append tcl [dict get $params [string tolower $token]]
            } else {
                error "spice::evaluate: '$token' has no value in '$text'"
            }
        } elseif {[regexp {^[-+*/(),<>=!?: \t]} $rest token]} {
            append tcl $token
        } else {
            error "spice::evaluate: cannot read '[string range $rest 0 9]' in '$text'"
        }
        incr position [string length $token]
    }
    if {[catch {expr "double($tcl)"} value]} {
        error "spice::evaluate: '$text' gives '$tcl', which does not evaluate: $value"
    }
    return $value
}

# ============================================================================
# Reading
# ============================================================================

# Lines of a file with continuations joined and comments dropped
proc spice::lines {path} {
    if {![file readable $path]} {
        error "spice::lines: cannot read $path"
    }
    set handle [open $path r]
    set raw [split [::read $handle] \n]
    close $handle
    set lines {}
    foreach line $raw {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        regsub {\s;.*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "spice::lines: $path starts with a continuation"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Splits "a=1 b='x*y' c = 2" into a list of name value pairs.
proc spice::assignments {text} {
    set pairs {}
    set text [regsub -all {\s*=\s*} $text =]
    while {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=('[^']*'|\{[^\}]*\}|\S+)(.*)$} $text -> name value text]} {
        lappend pairs [string tolower $name] $value
    }
    if {[string trim $text] ne ""} {
        error "spice::assignments: cannot read '[string trim $text]'"
    }
    return $pairs
}

# Splits an element line into its words and its trailing assignments.
proc spice::element {line} {
    set line [regsub -all {\s*=\s*} $line =]
    set words {}
    set rest $line
    while {[regexp {^\s*([^\s=]+)(\s.*)?$} $rest -> word tail] && ![regexp {^\s*[A-Za-z_][A-Za-z0-9_]*=} $rest]} {
        lappend words $word
        set rest $tail
    }
    return [list $words [assignments $rest]]
}

# Reads .param lines and subcircuits from files into a library dict:
# params (ordered name expression pairs) and subckts (name -> ports,
# defaults, params, elements).
proc spice::load {paths} {
    set library [dict create params {} subckts {}]
    foreach path $paths {
        set current ""
        foreach line [lines $path] {
            set keyword [string tolower [lindex [split $line] 0]]
            switch -- $keyword {
                .param {
                    set pairs [assignments [string range $line 6 end]]
                    if {$current eq ""} {
                        dict set library params [concat [dict get $library params] $pairs]
                    } else {
                        dict lappend body params {*}$pairs
                    }
                }
                .subckt {
                    if {$current ne ""} { error "spice::load: $path nests .subckt in $current" }
                    lassign [element [string range $line 8 end]] words defaults
                    set current [string tolower [lindex $words 0]]
                    set body [dict create ports [lrange $words 1 end] defaults $defaults \
                        params {} elements {}]
                }
                .ends {
                    if {$current eq ""} { error "spice::load: $path has .ends outside a subcircuit" }
                    dict set library subckts $current $body
                    set current ""
                }
                .include - .lib - .end - .option - .options - .control - .endc {
                    error "spice::load: $path holds '$keyword', which is not read here"
                }
                default {
                    if {[string index $keyword 0] eq "."} {
                        error "spice::load: $path holds '$keyword', which is not read here"
                    }
                    if {$current eq ""} {
                        error "spice::load: $path has the element '$keyword' outside a subcircuit"
                    }
                    dict lappend body elements [element $line]
                }
            }
        }
        if {$current ne ""} { error "spice::load: $path ends inside $current" }
    }
    return $library
}

# ============================================================================
# Flattening
# ============================================================================

# Values of a list of name expression pairs, each seeing those before it.
proc spice::values {pairs params} {
    foreach {name value} $pairs {
        dict set params $name [evaluate $value $params]
    }
    return $params
}

# Flat devices of subcircuit top: each a dict with path, model, nets and
# params (numbers). Nets inside an instance x1 are named x1_net; models
# that are not subcircuits of the library are devices. Elements whose
# model is in skip are left out.
proc spice::flatten {library top {skip {}}} {
    set params [values [dict get $library params] [dict create]]
    set subckt [dict get $library subckts [string tolower $top]]
    set nets [dict create]
    foreach port [dict get $subckt ports] {
        dict set nets $port $port
    }
    return [expand $library $subckt $params $nets "" $skip]
}

proc spice::expand {library subckt params nets prefix skip} {
    set params [values [dict get $subckt params] $params]
    set devices {}
    foreach element [dict get $subckt elements] {
        lassign $element words pairs
        set name [lindex $words 0]
        set kind [string tolower [string index $name 0]]
        if {$kind eq "c"} {
            lassign $words name a b value
            set mapped [list [net $nets $prefix $a] [net $nets $prefix $b]]
            lappend devices [dict create path $prefix$name model capacitor \
                nets $mapped params [dict create c [evaluate $value $params]]]
            continue
        }
        if {$kind ne "x"} {
            error "spice::flatten: element '$name' is neither an instance nor a capacitor"
        }
        set model [string tolower [lindex $words end]]
        set connections [lrange $words 1 end-1]
        if {$model in $skip} { continue }
        set mapped {}
        foreach connection $connections {
            lappend mapped [net $nets $prefix $connection]
        }
        set values [dict create]
        foreach {key value} $pairs {
            dict set values $key [evaluate $value $params]
        }
        if {[dict exists $library subckts $model]} {
            set child [dict get $library subckts $model]
            if {[llength [dict get $child ports]] != [llength $mapped]} {
                error "spice::flatten: $prefix$name gives [llength $mapped] nets to $model, which has [llength [dict get $child ports]] ports"
            }
            set inner [dict merge $params [values [dict get $child defaults] [dict create]] $values]
            set child_nets [dict create]
            foreach port [dict get $child ports] value $mapped {
                dict set child_nets $port $value
            }
            lappend devices {*}[expand $library $child $inner $child_nets \
                "$prefix[string tolower $name]_" $skip]
        } else {
            lappend devices [dict create path $prefix$name model $model \
                nets $mapped params $values]
        }
    }
    return $devices
}

proc spice::net {nets prefix name} {
    if {[dict exists $nets $name]} {
        return [dict get $nets $name]
    }
    if {$name in {0 gnd}} {
        return $name
    }
    return "$prefix$name"
}
