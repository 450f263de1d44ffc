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

# Start-up: the bias on a VIN ramp and its lag on a VIN step, the reference on a step of its
# supply, the fully-on pass current into a VOUT held at 0.3 V at 1.9 and 1.6 V of VIN and how far
# its 1 mA lags a 1 ms VIN ramp, the EA lifting VOUT from the follower's floor, and a 10 to 200 uA
# step: its undershoot, and the time to the lowest VOUT, when the pass current has caught up
# The reference's first-order lag is read from its rise from half to nine tenths (ln 5 taus), the
# bias lag from its settling within a tenth (ln 10 taus), and the EA's from VOUT's approach from a
# quarter of its swing left to a twentieth (ln 5 taus). The fully-on current is a straight line in
# VIN through its two points, and a first-order lag behind a ramp delays it by its time constant.
# The EA's proportional path is taken to carry the step at the undershoot, and its slew to carry
# it by the lowest point; both are bounds, as one step cannot tell them apart.
proc fit_startup {figures ilimit} {
    dict with figures {}
    if {$t_ref90 <= $t_ref50 || $t_low <= 0 || $undershoot <= 0 || $t_bias_step <= 0 || $t_pass <= 0
        || $charge_top <= $charge_low || $t_twentieth <= $t_quarter || $vout_lifted <= $vfloor} {
        error "start-up figures out of order (t_ref50 $t_ref50, t_ref90 $t_ref90, t_low $t_low,\
            undershoot $undershoot, t_bias_step $t_bias_step, t_pass $t_pass, charge_low $charge_low, charge_top $charge_top,\
            t_quarter $t_quarter, t_twentieth $t_twentieth, vfloor $vfloor, vout_lifted $vout_lifted)"
    }
    set gcharge [expr {($charge_top - $charge_low) / 0.3}]
    return [dict create \
        vbias_on $vin_bias \
        tau_bias [expr {$t_bias_step / log(10.0)}] \
        tau_ref [expr {($t_ref90 - $t_ref50) / log(5.0)}] \
        gcharge $gcharge \
        tau_gate $t_pass \
        von [expr {1.9 - $charge_top / $gcharge}] \
        vfloor $vfloor \
        tau_ea [expr {($t_twentieth - $t_quarter) / log(5.0)}] \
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

# OVP shunt: its full current with VIN held at 3.6 V, and the tap that puts the model's 1 mA, on
# an edge of the given width, at the VIN where the transistors' shunt passes 1 mA
# Their shunt switches from 10 uA to its full current within tens of microvolts; the model's
# edge is kept wide enough for the solver to pass it.
proc fit_shunt {figures width} {
    dict with figures {}
    if {$vin_1ma < $vin_10u} {
        error "shunt passes 1 mA at $vin_1ma V, below its 10 uA at $vin_10u V"
    }
    if {$ishunt_full <= 2e-3} {
        error "shunt passes only $ishunt_full A at 3.6 V"
    }
    set share [expr {2e-3 / $ishunt_full - 1.0}]
    set trip [expr {$vin_1ma - $width * 0.5 * log((1.0 + $share) / (1.0 - $share))}]
    return [dict create tap [expr {double($vref0) / $trip}] ishunt $ishunt_full vshunt $width]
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
