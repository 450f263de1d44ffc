#!/usr/bin/env tclsh
# ORASIS records from the fitted model

set root [file normalize [file join [file dirname [info script]] ..]]
set record [lindex $argv 0]
set fits [file join $root build signoff model_fit spec model_fit]
set work [file join $root build records $record]
set corners {tt slow fast}
array set vdd {tt 2.5 slow 1.6 fast 3.3}
array set celsius {tt 27 slow 0 fast 70}
file delete -force $work
file mkdir $work [file join $root build plots]

# Read the model card and its compiled model that the fit left at each corner
proc card {corner} {
    global fits
    set folder [file join $fits $corner]
    foreach file {orasis_model.spice orasis.osdi command.log} {
        if {![file exists [file join $folder $file]]} {
            puts "records: no $file from the model fit at $corner (make model_fit first)"
            exit 1
        }
    }
    set handle [open [file join $folder command.log]]
    set log [read $handle]
    close $handle
    if {![regexp -line {^vout_err_mv = (\S+)$} $log -> error]} {
        puts "records: the model fit at $corner did not finish"
        exit 1
    }
    set handle [open [file join $folder orasis_model.spice]]
    set text [read $handle]
    close $handle
    return [list $text [file join $folder orasis.osdi] $error]
}

# Run one model deck and return its log; any ngspice error stops the record
proc simulate {name text} {
    global work
    set deck [file join $work $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    if {[catch {exec ngspice -b $deck >& [file join $work $name.log]} message]} {
        puts "records: ngspice failed on $name: $message"
        exit 1
    }
    set handle [open [file join $work $name.log]]
    set log [read $handle]
    close $handle
    if {[regexp -line {^(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted).*$} $log line]} {
        puts "records: $name: $line"
        exit 1
    }
    return $log
}

# Operating points of the model on VIN alone, with the extra lines and control given
proc operating_points {name title model osdi extra control} {
    return [simulate $name "ORASIS model: $title
$model
$extra
vin vin 0 2.5
nreg vin vout vout 0 orasis_model
.control
pre_osdi $osdi
$control
.endc
.end"]
}

# Every "name = value" a deck printed
proc printed {log} {
    set values [dict create]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set values $key $value
    }
    return $values
}

# Name the fit run in every output
set stamp "[clock format [clock seconds] -format {%Y-%m-%d} -gmt 1], model fitted by model_fit (build/signoff/model_fit) on the extracted core"
set lines {}
set data {}

switch -- $record {
    slow_ramp {
        # VIN ramps from zero to the corner's VIN at 10 uA, then holds for a fifth of the ramp
        set ramps {1e-3 1e-2 1e-1 1 10 100}
        lappend data "# slow-ramp start-up from the model, $stamp"
        lappend data "# corner ramp_s time_to_regulation_s vin_at_handoff_v"
        foreach corner $corners {
            lassign [card $corner] model osdi fit_error
            foreach ramp $ramps {
                set stop [expr {$ramp * 1.2 + 5e-3}]
                set step [expr {$ramp / 2000.0}]
                set log [simulate ${corner}_$ramp "ORASIS model: slow-ramp start-up
$model
.temp $celsius($corner)
vin vin 0 pwl(0 0 $ramp $vdd($corner) $stop $vdd($corner))
nreg vin vout vout 0 orasis_model
cout vout cesr 1u
resr cesr 0 0.1
iload vout 0 10u
.tran $step $stop 0 $step
.control
pre_osdi $osdi
run
meas tran vout_end find v(vout) at=$stop
let outside = abs(v(vout) - vout_end) - 0.02 * vout_end
meas tran t_regulation when outside=0 cross=last
meas tran t_handoff when v(nreg#ready)=0.5 rise=1
meas tran vin_handoff find v(vin) at=t_handoff
echo \"vout_end = \$&vout_end\"
echo \"t_regulation = \$&t_regulation\"
echo \"vin_handoff = \$&vin_handoff\"
.endc
.end"]
                set values [printed $log]
                foreach key {vout_end t_regulation vin_handoff} {
                    if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                        dict set values $key missing
                    }
                }
                set regulated [expr {[string is double -strict [dict get $values vout_end]]
                    && abs([dict get $values vout_end] - 1.2) < 0.06
                    && [string is double -strict [dict get $values t_regulation]]}]
                set result [expr {$regulated ? "regulates" : "FAILS to regulate"}]
                puts [format "slow_ramp %s ramp %g s: t_regulation %s s, VIN at hand-off %s V, VOUT %s V (%s)" \
                    $corner $ramp [dict get $values t_regulation] [dict get $values vin_handoff] [dict get $values vout_end] $result]
                lappend lines [list $corner $ramp [dict get $values t_regulation] [dict get $values vin_handoff] [dict get $values vout_end] $result]
                lappend data "$corner $ramp [dict get $values t_regulation] [dict get $values vin_handoff]"
            }
        }
        set title "Slow-ramp start-up (model)"
        set header {Corner {Ramp (s)} {Time to regulation (s)} {VIN at hand-off (V)} {VOUT at the end (V)} Result}
        set about "VIN ramps from zero to the corner's VIN (tt 2.5 V, slow 1.6 V, fast 3.3 V) in the time given, at 10 uA with 1 uF and 0.1 Ohm, and then holds for a fifth of the ramp plus 5 ms. The time to regulation is the last time VOUT enters the 2% band around its final value, counted from the start of the ramp; the hand-off is the model's ready state crossing one half."
    }
    efficiency {
        # Operating point at each load and VIN, at the corner's temperature
        set loads {1e-6 2e-6 5e-6 1e-5 2e-5 5e-5 1e-4 2e-4}
        set supplies {1.6 2.5 3.3}
        lappend data "# efficiency against load from the model, $stamp"
        lappend data "# corner vin_v load_a efficiency_percent"
        foreach corner $corners {
            lassign [card $corner] model osdi fit_error
            set control ""
            foreach supply $supplies {
                foreach load $loads {
                    set label [string map {. p - m} "${supply}_$load"]
                    append control "alter vin dc = $supply\nalter iload dc = $load\nop\n"
                    append control "let eff_$label = 100 * v(vout) * $load / ($supply * (-i(vin)))\n"
                    append control "echo \"eff_$label = \$&eff_$label\"\n"
                }
            }
            set log [operating_points $corner "efficiency against load" $model $osdi \
                ".temp $celsius($corner)\niload vout 0 1u" $control]
            set values [printed $log]
            foreach supply $supplies {
                set row [list $corner $supply]
                foreach load $loads {
                    set key eff_[string map {. p - m} "${supply}_$load"]
                    set value [expr {[dict exists $values $key] ? [dict get $values $key] : "missing"}]
                    if {[string is double -strict $value]} {
                        set value [format %.1f $value]
                    }
                    lappend row $value
                    lappend data "$corner $supply $load $value"
                }
                puts "efficiency $corner VIN $supply V: [lrange $row 2 end] % at [join $loads {, }] A"
                lappend lines $row
            }
            lappend data ""
        }
        set title "Efficiency against load (model)"
        set header [list Corner {VIN (V)} {1 uA} {2 uA} {5 uA} {10 uA} {20 uA} {50 uA} {100 uA} {200 uA}]
        set about "Efficiency in percent, VOUT times the load current over VIN times the input current, at the corner's temperature, from the model's operating point."
    }
    quiescent {
        # No load, VIN and temperature over the operating range
        set supplies {1.6 2.0 2.5 3.0 3.3}
        set temperatures {0 10 20 30 40 50 60 70}
        lappend data "# quiescent current from the model, $stamp"
        lappend data "# corner celsius vin_v iq_ua"
        set highest {0 {}}
        foreach corner $corners {
            lassign [card $corner] model osdi fit_error
            set control ""
            foreach temperature $temperatures {
                append control "option temp=$temperature\n"
                foreach supply $supplies {
                    set label [string map {. p} "${temperature}_$supply"]
                    append control "alter vin dc = $supply\nop\nlet iq_$label = -i(vin) * 1e6\necho \"iq_$label = \$&iq_$label\"\n"
                }
            }
            set log [operating_points $corner "quiescent current" $model $osdi "" $control]
            set values [printed $log]
            foreach temperature $temperatures {
                set row [list $corner $temperature]
                foreach supply $supplies {
                    set key iq_[string map {. p} "${temperature}_$supply"]
                    set value [expr {[dict exists $values $key] ? [dict get $values $key] : "missing"}]
                    if {[string is double -strict $value]} {
                        set value [format %.3f $value]
                        if {$value > [lindex $highest 0]} {
                            set highest [list $value "$corner, $temperature C, $supply V"]
                        }
                    }
                    lappend row $value
                    lappend data "$corner $temperature $supply $value"
                }
                lappend lines $row
            }
            lappend data ""
        }
        puts "quiescent: highest [lindex $highest 0] uA at [lindex $highest 1] (limit 1 uA)"
        set title "Quiescent current over temperature and VIN (model)"
        set header [list Corner {T (C)} {1.6 V} {2.0 V} {2.5 V} {3.0 V} {3.3 V}]
        set about "Current from VIN in uA at no load, 1 uF, handed off, with each corner's process fit at every temperature. The highest is [lindex $highest 0] uA at [lindex $highest 1]; the specification allows 1 uA."
    }
    default {
        puts "records: unknown record '$record' (slow_ramp, efficiency or quiescent)"
        exit 1
    }
}

# Data for the plots, and the record as a reStructuredText table
set handle [open [file join $root build plots $record.dat] w]
puts $handle [join $data \n]
close $handle

set table {}
lappend table ".. list-table::" "   :header-rows: 1" ""
lappend table "   * - [lindex $header 0]"
foreach cell [lrange $header 1 end] {
    lappend table "     - $cell"
}
foreach row $lines {
    lappend table "   * - [lindex $row 0]"
    foreach cell [lrange $row 1 end] {
        lappend table "     - $cell"
    }
}
set fit_errors {}
foreach corner $corners {
    lappend fit_errors "[lindex [card $corner] 2] mV at $corner"
}
set underline [string repeat = [string length $title]]
set handle [open [file join $root doc record_$record.rst] w]
puts $handle "$title\n$underline\n\n.. This file is generated by scripts/model_records.tcl ($record); do not edit it.\n"
puts $handle "$about\n"
puts $handle "Run: make $record, $stamp. The fit held the model to the transistors within [join $fit_errors {, }] over the VIN sweep.\n"
puts $handle [join $table \n]
close $handle
puts "records: wrote doc/record_$record.rst and build/plots/$record.dat"
