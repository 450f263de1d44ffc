# Known-answer cases for the model fit's own arithmetic (benches/fit.tcl)
# name  script  expected parameters (name value, within 0.1%), or "error" where it must refuse

# Reference: 0.6 V, 2 mV/V of supply, 10 uV/K, 120 nA rising by e^0.7 from 0 to 70 C
fit_case reference_known {
    fit_reference {vref_corner 0.6 vref_high 0.6002 vref_cold 0.5999 vref_hot 0.6001
        iq_ref 120e-9 iq_ref_0 100e-9 iq_ref_70 201.375e-9 vref_head 0.5}
} {vref0 0.6 vref_supply 0.002 vref_tc 1e-5 iq_ref 120e-9 iq_ref_tc 0.01 vref_head 0.5}

# Reference with hot and cold swapped: the slope turns negative
fit_case reference_swapped {
    fit_reference {vref_corner 0.6 vref_high 0.6002 vref_cold 0.6001 vref_hot 0.5999
        iq_ref 120e-9 iq_ref_0 100e-9 iq_ref_70 201.375e-9 vref_head 0.5}
} {vref_tc -1e-5}

# A reference current that does not flow
fit_case reference_no_current {
    fit_reference {vref_corner 0.6 vref_high 0.6002 vref_cold 0.5999 vref_hot 0.6001
        iq_ref 120e-9 iq_ref_0 0 iq_ref_70 201.375e-9 vref_head 0.5}
} error

# Regulator: ratio 0.5, offset 2 mV, line 1.5 mV/V, 50 Ohm, 400 Ohm at dropout, 7.2 MOhm divider,
# 180 nA from VIN rising 12 nA/V and by e^0.35 from 0 to 70 C
# vout_mid = (0.6 + 0.002) / 0.5 - 50 x 10 uA = 1.2035; its divider takes 167.153 nA
fit_case regulator_known {
    fit_regulator {vout_mid 1.2035 fb_mid 0.60175 iin_mid 10.347153e-6 idivider 167.152778e-9
        vout_low 1.20215 iin_low 10.336353e-6 vout_high 1.20470 iin_high 10.356753e-6
        iin_0 10.317153e-6 idivider_0 167.0e-9 iin_70 10.381078e-6 idivider_70 168.0e-9
        vout_loaded 1.194 vout_dropout 1.2} 0.6
} {ratio 0.5 vos 0.002 line 1.5e-3 rout 50 rdrop 400 rdivider 7.2e6 iq_vin 180e-9 iq_line 12e-9 iq_vin_tc 0.005}

# Regulator with the VIN ends swapped: the line slope turns negative
fit_case regulator_swapped {
    fit_regulator {vout_mid 1.2035 fb_mid 0.60175 iin_mid 10.347153e-6 idivider 167.152778e-9
        vout_low 1.20470 iin_low 10.356753e-6 vout_high 1.20215 iin_high 10.336353e-6
        iin_0 10.317153e-6 idivider_0 167.0e-9 iin_70 10.381078e-6 idivider_70 168.0e-9
        vout_loaded 1.194 vout_dropout 1.2} 0.6
} {line -1.5e-3 iq_line -12e-9}

# Start-up: bias at 0.64 V settling with a 2 us lag, reference lag 50 us, 3 mA into a held output
# at 1.9 V of VIN and 1.5 mA at 1.6 V (5 mA/V from 1.3 V) lagging a ramp by 70 us, the EA lifting
# VOUT from 0.77 V with a 400 us lag, 30 mV and 300 us on the load step
# t_bias_step = 2 us x ln 10, t_ref50 = 2 ms + 50 us x ln 2, t_ref90 = 2 ms + 50 us x ln 10,
# t_twentieth = t_quarter + 400 us x ln 5
set startup_figures {vin_bias 0.64 t_bias_step 4.6051702e-6 t_ref50 2.0346574e-3 t_ref90 2.1151293e-3
    charge_top 3e-3 charge_low 1.5e-3 t_pass 70e-6 vfloor 0.77 vout_lifted 1.2 t_quarter 1.5e-3
    t_twentieth 2.1437752e-3 undershoot 0.03 t_low 3e-4}
fit_case startup_known [list fit_startup $startup_figures 400e-6] \
    {vbias_on 0.64 tau_bias 2e-6 tau_ref 50e-6 gcharge 5e-3 tau_gate 70e-6 von 1.3 vfloor 0.77 tau_ea 400e-6
    gm 6.3333333e-3 slew_rate 1583.3333}

# Start-up with the reference's crossings, the two charge currents or the lift's two times in the
# wrong order
fit_case startup_out_of_order [list fit_startup [dict merge $startup_figures {t_ref50 2.1151293e-3 t_ref90 2.0346574e-3}] 400e-6] error
fit_case startup_charge_swapped [list fit_startup [dict merge $startup_figures {charge_top 1.5e-3 charge_low 3e-3}] 400e-6] error
fit_case startup_lift_swapped [list fit_startup [dict merge $startup_figures {t_quarter 2.1437752e-3 t_twentieth 1.5e-3}] 400e-6] error

# UVLO as measured, and one whose fall lies above its rise
fit_case uvlo_known {fit_uvlo {uvlo_rise 1.47 uvlo_fall 1.34}} {uvlo_rise 1.47 uvlo_fall 1.34}
fit_case uvlo_swapped {fit_uvlo {uvlo_rise 1.34 uvlo_fall 1.47}} error

# Flag rising 2% below a 1.2 V output, and a flag that would rise above it
fit_case flag_known {fit_flag {vout_flag 1.176 vout_target 1.2}} {flag_share 0.98}
fit_case flag_swapped {fit_flag {vout_flag 1.2 vout_target 1.176}} error

# UVLO and OVP adding 60 nA to a 150 nA bias, the same with the two inputs swapped, and a UVLO
# output that stayed low
fit_case guard_known {fit_guard {iin_guard 210e-9 iin_bias 150e-9 uvlo_state 1.0}} {iq_guard 60e-9}
fit_case guard_swapped {fit_guard {iin_guard 150e-9 iin_bias 210e-9 uvlo_state 1.0}} error
fit_case guard_uvlo_low {fit_guard {iin_guard 210e-9 iin_bias 150e-9 uvlo_state 0.01}} error

# Shunt passing 1 mA at 3.45 V and 25 mA at 3.6 V on a 0.6 V reference, with a 1 mV edge
# (its middle at 3.45 V + 1 mV x atanh(0.92), tap 0.6 / 3.451589), the two levels swapped, and a
# shunt that never passes its 1 mA for good
fit_case shunt_known {fit_shunt {vin_10u 3.4499 vin_1ma 3.45 ishunt_full 0.025 vref0 0.6} 1e-3} {tap 0.173833 ishunt 0.025 vshunt 1e-3}
fit_case shunt_swapped {fit_shunt {vin_10u 3.45 vin_1ma 3.4499 ishunt_full 0.025 vref0 0.6} 1e-3} error
fit_case shunt_weak {fit_shunt {vin_10u 3.4499 vin_1ma 3.45 ishunt_full 1.5e-3 vref0 0.6} 1e-3} error

# Largest difference: the worst point first, then last, in both orders of the two sets
fit_case difference_first {
    lindex [largest_difference {a 1.205 b 1.200 c 1.201} {a 1.200 b 1.201 c 1.2005} {a b c}] 0
} {value 5.0}
fit_case difference_last {
    lindex [largest_difference {a 1.200 b 1.201 c 1.2005} {a 1.201 b 1.200 c 1.2055} {a b c}] 0
} {value 5.0}
fit_case difference_where {
    lindex [largest_difference {a 1.200 b 1.201 c 1.2005} {a 1.201 b 1.200 c 1.2055} {a b c}] 1
} {value c}

# Figures read from a log: present, missing, not a number, empty, non-finite
fit_case read_present {
    dict get [read_figures log "x = 1.5\ny = -2e-3\n" {x y}] y
} {value -2e-3}
fit_case read_missing {read_figures log "x = 1.5\n" {x y}} error
fit_case read_garbled {read_figures log "x = 1.5\ny = 1.2.3\n" {x y}} error
fit_case read_empty {read_figures log "x = 1.5\ny = \n" {x y}} error
fit_case read_nan {read_figures log "x = 1.5\ny = nan\n" {x y}} error
fit_case read_inf {read_figures log "x = 1.5\ny = -inf\n" {x y}} error

# Logs that ngspice ended in an error or an aborted run, and a clean one
fit_case log_timestep {check_log run "doAnalyses: TRAN:  Timestep too small; time = 1e-3\n"} error
fit_case log_measure {check_log run "Error: measure  at_1p6  find(AT) : out of interval\n"} error
fit_case log_aborted {check_log run "run simulation(s) aborted\n"} error
fit_case log_clean {expr {[check_log run "x = 1.5\n"] eq "" ? "ok" : "refused"}} {value ok}
