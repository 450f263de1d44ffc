#!/usr/bin/env tclsh
# ORASIS bench measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests]
file delete -force $work
file mkdir $work

# Read a listed miss as case name and reason
set misses [dict create]
set missfile [file join $root tests misses]
if {[file exists $missfile]} {
    set handle [open $missfile]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(\w+)\s+(.*)$} $line -> name reason] && ![string match #* $name]} {
            dict set misses $name $reason
        }
    }
    close $handle
}

# Inline the bench includes. Stand-ins have no blocks, so steering lines on block nets are dropped,
# and so are nodesets on the stand-ins' nets, which sources fix and KLU cannot steer.
proc inline_benches {root text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\.include (benches/\S+)$} $line -> path]} {
            set handle [open [file join $root $path]]
            lappend out [inline_benches $root [read $handle]]
            close $handle
        } elseif {[regexp {^\.(nodeset|ic) .*xdut\.x} $line] || [regexp {^\.nodeset .*xdut\.} $line]} {
            continue
        } else {
            lappend out $line
        }
    }
    return [join $out \n]
}

# Make a deck from a bench, with the stand-in renamed to the top level the bench instantiates.
# A bench with a derived top level (build/orasis_tian.spice) gets the stand-in in its place.
proc build_deck {root work name bench stand_in params} {
    set handle [open [file join $root benches $bench.sp]]
    set deck [read $handle]
    close $handle
    set target orasis
    if {[regexp -line {^\.include build/orasis_tian\.spice$} $deck]} {
        set target orasis_tian
    }

    set handle [open [file join $root tests cases stand_ins.spice]]
    set models [read $handle]
    close $handle
    if {![regsub -line "^\\.subckt $stand_in " $models ".subckt $target " models]} {
        error "no stand-in $stand_in"
    }
    regsub -line "^\\.ends $stand_in\$" $models ".ends $target" models
    set modelfile [file join $work $name.models.spice]
    set handle [open $modelfile w]
    puts $handle $models
    close $handle

    if {![regsub -line {^\.include cells/orasis\.spice$} $deck ".include $modelfile" deck]} {
        error "bench $bench does not include the top level"
    }
    regsub -all -line {^\.include build/\S+\.spice$} $deck "" deck
    set deck [inline_benches $root $deck]

    # Put parameters last, as the sign-off runner does
    set lines {}
    dict for {key value} $params {
        lappend lines ".param $key=$value"
    }
    regsub -line {^\.end\s*$} $deck "[join $lines \n]\n.end" deck
    set deckfile [file join $work $name.sp]
    set handle [open $deckfile w]
    puts $handle $deck
    close $handle
    return $deckfile
}

# Run one case and compare each figure with its known answer
proc run_case {root work name bench stand_in params expect} {
    set deckfile [build_deck $root $work $name $bench $stand_in $params]
    if {[catch {exec ngspice -b $deckfile 2>@1} output]} {
        return [list 0 "ngspice failed: [lindex [split $output \n] end]"]
    }
    set handle [open [file join $work $name.log] w]
    puts $handle $output
    close $handle
    if {[regexp -line {^.*(Error|error:).*$} $output line]} {
        return [list 0 "ngspice reported: $line"]
    }
    set figures [dict create]
    foreach {- key value} [regexp -all -inline -line {^(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $output] {
        dict set figures $key $value
    }
    set problems {}
    dict for {key wanted} $expect {
        if {$wanted eq "absent"} {
            if {[dict exists $figures $key]} {
                lappend problems "$key = [dict get $figures $key] printed where the run must be voided"
            }
            continue
        }
        if {![dict exists $figures $key]} {
            lappend problems "$key missing"
            continue
        }
        set got [dict get $figures $key]
        if {![string is double -strict $got]} {
            lappend problems "$key = $got is no number"
            continue
        }
        set tolerance [expr {$key eq "pm_deg" ? 1.0 : 0.02 * abs($wanted)}]
        if {abs($got - $wanted) > $tolerance} {
            lappend problems "$key = $got, expected $wanted"
        }
    }
    if {[llength $problems]} {
        return [list 0 [join $problems {; }]]
    }
    return [list 1 ""]
}

set cases {}
proc case {name bench stand_in params expect} {
    lappend ::cases [list $name $bench $stand_in $params $expect]
}
source [file join $root tests cases measure_cases.tcl]

set passed 0
set failed 0
set listed 0

# Count a case as passed, a listed miss or a failure
proc tally {name message} {
    global passed failed listed misses
    if {$message eq ""} {
        puts "pass"
        incr passed
    } elseif {[dict exists $misses $name]} {
        puts "listed miss: $message ([dict get $misses $name])"
        incr listed
    } else {
        puts "FAIL: $message"
        incr failed
    }
}

foreach entry $cases {
    lassign $entry name bench stand_in params expect
    puts -nonewline "case $name ($bench on $stand_in): "
    flush stdout
    lassign [run_case $root $work $name $bench $stand_in $params $expect] ok message
    if {$ok} {
        set message ""
    }
    tally $name $message
}
# Known-answer cases for the model fit's arithmetic
source [file join $root benches fit.tcl]
set fit_cases {}
proc fit_case {name script expect} {
    lappend ::fit_cases [list $name $script $expect]
}
source [file join $root tests cases fit_cases.tcl]

# Compare a result with its known answer: a refusal, one value, or parameters within 0.1%
proc fit_problems {refused result expect} {
    if {$expect eq "error"} {
        return [expr {$refused ? "" : "gave $result where it must refuse"}]
    }
    if {$refused} {
        return "refused: $result"
    }
    if {[dict exists $expect value]} {
        set result [dict create value $result]
    }
    set problems {}
    dict for {key wanted} $expect {
        if {![dict exists $result $key]} {
            lappend problems "$key missing"
            continue
        }
        set got [dict get $result $key]
        if {![string is double -strict $wanted]} {
            if {$got ne $wanted} {
                lappend problems "$key = $got, expected $wanted"
            }
        } elseif {![string is double -strict $got] || abs($got - $wanted) > 1e-3 * abs($wanted)} {
            lappend problems "$key = $got, expected $wanted"
        }
    }
    return [join $problems {; }]
}

foreach entry $fit_cases {
    lassign $entry name script expect
    puts -nonewline "case $name (model fit): "
    set refused [catch {uplevel #0 $script} result]
    tally $name [fit_problems $refused $result $expect]
}

puts "$listed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
