# Robustness of the transient figures against the step limit and the save list

set figures {coldstart {vout_v vsw_offset_mv} load_step {undershoot_mv} short {recover_ms}}
set runs {
    base   {}
    halved {--at step_scale=0.5 --at plot_save=1}
}
file mkdir build

# Run both sets at every corner (unless --compare) and keep each run's summary line
foreach {name extra} $runs {
    puts "robustness: $name run of [dict keys $figures]"
    set out build/signoff/robustness_$name
    if {"--compare" ni $argv} {
        catch {exec signoff sim signoff/orasis.toml {*}[dict keys $figures] --corner tt,slow,fast -j 2 {*}$extra --out $out 2>@1} output
        set handle [open build/robustness_$name.log w]
        puts $handle $output
        close $handle
    }
    set handle [open build/robustness_$name.log]
    set output [read $handle]
    close $handle

    # A summary line reads "BENCH PLACE: name=value, ..." or "BENCH PLACE: ngspice: error"
    foreach line [split $output \n] {
        if {![regexp {^(\w+) ([^:]+): (.*)$} $line -> bench place rest] || ![dict exists $figures $bench]} {
            continue
        }
        set place [join [lsearch -all -inline -not -regexp [split $place] {^(step_scale|plot_save)=}]]
        foreach figure [dict get $figures $bench] {
            set value none
            regexp "(?:^|, )$figure=(\[^,\]+)" $rest -> value
            dict set result($name) "$bench.$figure $place" $value
        }
    }
}

# Compare: a figure missing from either set, or moved by more than 2% plus 0.05 of its unit, fails
set failures 0
set keys [lsort [dict keys [dict merge $result(base) $result(halved)]]]
set table [open build/robustness.txt w]
puts $table [format "%-26s %-12s %12s %12s" figure place base halved]
foreach key $keys {
    set figure [lindex $key 0]
    set place [lrange $key 1 end]
    foreach name {base halved} {
        set found($name) [expr {[dict exists $result($name) $key] ? [dict get $result($name) $key] : "none"}]
    }
    set verdict same
    if {![string is double -strict $found(base)] || ![string is double -strict $found(halved)]} {
        set verdict missing
        incr failures
    } elseif {abs($found(base) - $found(halved)) > 0.02 * max(abs($found(base)), abs($found(halved))) + 0.05} {
        set verdict moved
        incr failures
    }
    puts $table [format "%-26s %-12s %12s %12s  %s" $figure $place $found(base) $found(halved) $verdict]
}
close $table
puts [exec cat build/robustness.txt]
puts "robustness: [llength $keys] figures compared, $failures missing or moved"
exit [expr {$failures > 0 || [llength $keys] < 21}]
