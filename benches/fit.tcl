# ORASIS model fit arithmetic

# Stop on a log that ngspice ended in an error or an aborted run
proc check_log {name log} {
    if {[regexp -line {^(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted).*$} $log line]} {
        error "$name: $line"
    }
}

# Read named figures printed as "name = value"
# A missing or non-finite value is an error, never a zero.
proc read_figures {name log names} {
    set result [dict create]
    foreach figure $names {
        if {![regexp -line "^$figure = (\\S+)\$" $log -> value]
            || ![string is double -strict $value]
            || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]
            || abs($value) > 1e30} {
            error "$name printed no number for $figure"
        }
        dict set result $figure $value
    }
    return $result
}

# Take a natural logarithm of a ratio of two positive currents
proc log_ratio {high low} {
    if {$high <= 0 || $low <= 0} {
        error "current not positive ($high, $low)"
    }
    return [expr {log(double($high) / $low)}]
}

# Reference: value at the corner, slopes against its supply and temperature, its current, and
# the supply at which it has fallen to half on a falling DC sweep of that supply
# The supply step is 0.1 V, the local temperature step 10 C either side, and the current is
# also read at 0 and 70 C, the ends of the operating range.
proc fit_reference {figures} {
    dict with figures {}
    return [dict create \
        vref0 $vref_corner \
        vref_supply [expr {($vref_high - $vref_corner) / 0.1}] \
        vref_tc [expr {($vref_hot - $vref_cold) / 20.0}] \
        vref_head $vref_head \
        iq_ref $iq_ref \
        iq_ref_tc [expr {[log_ratio $iq_ref_70 $iq_ref_0] / 70.0}]]
}

# Regulator on a reference source: VIN 1.6, 2.5 and 3.3 V at 10 uA, 200 uA at 2.5 V and 1 mA
# at 1.6 V; the input current at 2.5 V also at 0 and 70 C
proc fit_regulator {figures vref0} {
    dict with figures {}
    set ratio [expr {double($fb_mid) / $vout_mid}]
    set rout [expr {($vout_mid - $vout_loaded) / 190e-6}]
    set iq_vin [expr {$iin_mid - 10e-6 - $idivider}]
    return [dict create \
        ratio $ratio \
        rout $rout \
        vos [expr {($vout_mid + $rout * 10e-6) * $ratio - $vref0}] \
        line [expr {($vout_high - $vout_low) / 1.7}] \
        rdrop [expr {(1.6 - $vout_dropout) / 1e-3}] \
        rdivider [expr {double($vout_mid) / $idivider}] \
        iq_vin $iq_vin \
        iq_line [expr {($iin_high - $iin_low) / 1.7}] \
        iq_vin_tc [expr {[log_ratio [expr {$iin_70 - 10e-6 - $idivider_70}] [expr {$iin_0 - 10e-6 - $idivider_0}]] / 70.0}]]
}

# Start-up: the bias on a VIN ramp, the reference on a step of its supply, the pass current
# into a VOUT held at 0.6 V, and a 10 to 200 uA step: its undershoot, and the time to the
# lowest VOUT, when the pass current has caught up
# The reference's first-order lag is read from its rise from half to nine tenths (ln 5 taus).
# The EA's proportional path is taken to carry the step at the undershoot, and its slew to carry
# it by the lowest point; both are bounds, as one step cannot tell them apart.
proc fit_startup {figures ilimit} {
    dict with figures {}
    if {$t_ref90 <= $t_ref50 || $t_low <= 0 || $undershoot <= 0 || $icharge <= 0} {
        error "start-up figures out of order (t_ref50 $t_ref50, t_ref90 $t_ref90, t_low $t_low, undershoot $undershoot, icharge $icharge)"
    }
    return [dict create \
        vbias_on $vin_bias \
        tau_ref [expr {($t_ref90 - $t_ref50) / log(5.0)}] \
        icharge $icharge \
        gm [expr {190e-6 / $undershoot}] \
        slew_rate [expr {190e-6 / $ilimit / $t_low}]]
}

# UVLO thresholds, as measured
proc fit_uvlo {figures} {
    dict with figures {}
    if {$uvlo_fall >= $uvlo_rise} {
        error "UVLO falls at $uvlo_fall V, not below its rise at $uvlo_rise V"
    }
    return [dict create uvlo_rise $uvlo_rise uvlo_fall $uvlo_fall]
}

# Regulation flag: the VOUT at which it rises, as a share of the regulated VOUT
proc fit_flag {figures} {
    dict with figures {}
    set share [expr {double($vout_flag) / $vout_target}]
    if {$share <= 0 || $share >= 1} {
        error "flag rises at $vout_flag V, not below the regulated $vout_target V"
    }
    return [dict create flag_share $share]
}

# UVLO and OVP: the input current they add to their bias, with the UVLO output high as after
# the hand-off
proc fit_guard {figures} {
    dict with figures {}
    if {$uvlo_state <= 0.5} {
        error "UVLO output low ($uvlo_state of VIN) where it must be high"
    }
    set iq_guard [expr {$iin_guard - $iin_bias}]
    if {$iq_guard <= 0} {
        error "UVLO and OVP draw no current ($iin_guard A against $iin_bias A for the bias alone)"
    }
    return [dict create iq_guard $iq_guard]
}

# OVP shunt: the tap that puts the model's 1 mA, on the slope gshunt above its trip, at the VIN
# where the transistors' shunt passes 1 mA
# Their shunt goes from 10 uA to 1 mA within one step of the sweep, so its slope is not fitted: a
# slope that steep would make the model's smooth shunt leak at 3.3 V.
proc fit_shunt {figures gshunt} {
    dict with figures {}
    if {$vin_1ma < $vin_10u} {
        error "shunt passes 1 mA at $vin_1ma V, below its 10 uA at $vin_10u V"
    }
    return [dict create tap [expr {double($vref0) / ($vin_1ma - 1e-3 / $gshunt)}]]
}

# Largest absolute difference of two sets of figures, in mV, and where it is
proc largest_difference {first second names} {
    set worst -1.0
    set where {}
    foreach name $names {
        set difference [expr {abs([dict get $first $name] - [dict get $second $name]) * 1e3}]
        if {$difference > $worst} {
            set worst $difference
            set where $name
        }
    }
    return [list $worst $where]
}
