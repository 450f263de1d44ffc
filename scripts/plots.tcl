# Datasheet plot data

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set out build/plots
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set started [clock seconds]

# Each job is one run: data file, bench, corner, wrdata file, curve label, more --at settings.
# The vout bench sweeps VIN up from 1.6 to 3.3 V between 11.3 and 45.3 ms, and only that sweep is kept.
set jobs {
    loop_tt_10u   {loop      tt   plot_loop.dat      {10 uA}      {--at iload=10u --at esr=0.1}}
    loop_tt_200u  {loop      tt   plot_loop.dat      {200 uA}     {--at iload=200u --at esr=0.1}}
    vout_slow     {vout      slow plot_vout.dat      {slow, 0 C}  {}}
    vout_tt       {vout      tt   plot_vout.dat      {tt, 27 C}   {}}
    vout_fast     {vout      fast plot_vout.dat      {fast, 70 C} {}}
    coldstart_tt  {coldstart tt   plot_coldstart.dat {}           {}}
    load_step_tt  {load_step tt   plot_load_step.dat {}           {}}
}
set windows {vout {11.3e-3 45.3e-3}}
set parallel 3

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# Read a corner's VIN or temperature from the corner table
proc corner_value {corner key} {
    set handle [open signoff/corners.toml]
    set text [read $handle]
    close $handle
    if {![regexp "name = \"$corner\"\[^\\\[\]*\n$key = (-?\[0-9.\]+)" $text -> value]} {
        fail "no $key for corner $corner in signoff/corners.toml"
    }
    return $value
}

# Start one signoff sim in the background
# Every job sets VIN and the temperature to its corner's own, so that a row's extra supply (the cold
# start at 3.3 V) or temperature (the loop at 0 C) adds no second run.
proc start {name} {
    global out jobs running commands outputs channels
    lassign [dict get $jobs $name] bench corner
    set extra [lindex [dict get $jobs $name] 4]
    set command [list signoff sim signoff/orasis.toml $bench --corner $corner --samples 0 \
        --at plot_save=1 --at vdd=[corner_value $corner vdd] --at temp=[corner_value $corner temp] {*}$extra --out $out/$name]
    set commands($name) $command
    set outputs($name) ""
    puts "plots: $name started"
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $name $channel]
    incr running
}

# Gather a run's output and start the next job when it ends
proc collect {name channel} {
    global running waiting outputs status started
    append outputs($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status($name) [expr {[catch {close $channel}] ? "stopped" : "ended"}]
    puts "plots: $name $status($name) after [expr {[clock seconds] - $started}] s"
    incr running -1
    if {[llength $waiting]} {
        set waiting [lassign $waiting next]
        start $next
    }
}

# Check a run and return its wrdata file
# The run must end, print its summary line without an error, be in its checked state where the
# bench checks one, and have simulated the extracted reference and multiplexer.
proc checked_run {name} {
    global out jobs commands outputs status
    lassign [dict get $jobs $name] bench corner wrdata
    set handle [open $out/$name.log w]
    puts $handle "[join $commands($name)]\n$outputs($name)"
    close $handle
    set log "see $out/$name.log"
    if {$status($name) ne "ended"} {
        fail "$name: signoff sim stopped; $log"
    }
    set summaries [regexp -all -inline -line "^$bench $corner\[^:\]*: .*\$" $outputs($name)]
    if {[llength $summaries] != 1} {
        fail "$name: expected one summary line of $bench, found [llength $summaries]; $log"
    }
    set summary [lindex $summaries 0]
    if {[string match "*ngspice*" $summary] || ([regexp {state_ok=([^,\s]+)} $summary -> state] && $state != 1)} {
        fail "$name: the run failed ($summary); $log"
    }
    set files [glob -nocomplain $out/$name/spec/$bench/*/$wrdata]
    if {[llength $files] != 1} {
        fail "$name: expected one $wrdata, found [llength $files]; $log"
    }
    set folder [file dirname [lindex $files 0]]
    set handle [open $folder/cells.spice]
    set cells [read $handle]
    close $handle
    foreach cell {vref supply_mux} {
        if {![regexp -line "^\\* $cell, extracted" $cells]} {
            fail "$name: $cell is not extracted in $folder/cells.spice"
        }
    }
    return [lindex $files 0]
}

# Conditions of a run from the first line of its deck ("* run at tt, 2.5 V, 27 C")
proc conditions {file} {
    set handle [open [file dirname $file]/run.sp]
    gets $handle line
    close $handle
    if {![regexp {^\* run at (.*)$} $line -> text]} {
        fail "no conditions in the first line of [file dirname $file]/run.sp"
    }
    return $text
}

# Copy a wrdata file under its header, keeping the bench's window of the first column
proc write_data {name file} {
    global out jobs commands date windows
    lassign [dict get $jobs $name] bench corner wrdata label
    set window {-1e99 1e99}
    if {[dict exists $windows $bench]} {
        set window [dict get $windows $bench]
    }
    lassign $window from to

    set handle [open $file]
    gets $handle names
    set rows {}
    while {[gets $handle line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            fail "$name: short row in $file: $line"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                fail "$name: not a number in $file: $line"
            }
        }
        set first [lindex $values 0]
        if {$first >= $from && $first <= $to} {
            lappend rows $line
        }
    }
    close $handle
    if {[llength $rows] < 20} {
        fail "$name: only [llength $rows] rows in $file"
    }

    set handle [open $out/$name.dat w]
    puts $handle "# [join $commands($name)], $date, extracted core (vref and supply_mux)"
    set text [conditions $file]
    regsub "^$corner, " $text "" text
    puts $handle "# corner: $corner ($text)"
    if {$label ne ""} {
        puts $handle "# curve: $label"
    }
    puts $handle "# [join $names]"
    puts $handle [join $rows \n]
    close $handle
    puts "plots: wrote $out/$name.dat ([llength $rows] rows)"
}

# Clear this script's data and every picture, keeping data made elsewhere (the model's curves)
file mkdir $out
foreach name [dict keys $jobs] {
    file delete -force $out/$name $out/$name.dat $out/$name.log
}
file delete -force {*}[glob -nocomplain $out/plot_*.png]

# Run every job, a few at a time, the longest first
set running 0
set waiting [dict keys $jobs]
while {$running < $parallel && [llength $waiting]} {
    set waiting [lassign $waiting next]
    start $next
}
while {$running > 0} {
    vwait running
}

# Check every run before any data is written
foreach name [dict keys $jobs] {
    set files($name) [checked_run $name]
}
foreach name [dict keys $jobs] {
    write_data $name $files($name)
}
puts "plots: [dict size $jobs] data files in $out after [expr {[clock seconds] - $started}] s"
