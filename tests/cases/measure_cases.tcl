# Known-answer cases for the benches' own measurements
# bench  stand-in  parameters  expected figures (a number, or absent where the run must be voided)

# settling time: first-order rise, tau = (100 || 120k) x 1 uF, from 0.5 ms
case startup_rc startup rc_rise {vdd 2.5} {settle_ms 0.8909}
# settling time: the last exit from the 2% band is the end of a late bump
case startup_bump startup bump {vdd 2.5} {settle_ms 2.5076}

# 199 uA into 200 Ohm, 1 ms after the step with tau = 200 us
case load_step_200 load_step stiff_200 {vdd 2.5} {undershoot_mv 39.53}
case load_step_on_vin load_step stuck_on_vin {vdd 2.5} {undershoot_mv absent}

# 3.3 V across 3.3 MOhm
case iq_1ua iq one_microamp {vdd 2.5} {iq_ua 1.0}
case iq_dead_bias iq dead_bias {vdd 2.5} {iq_ua absent}

# Vout = 1.2 + 5 mV/V (VIN - 2.5) -/+ 100 Ohm x (Iload + 100 nA of divider)
case vout_droop vout line_droop {vdd 2.5} {vout_min_v 1.17549 vout_max_v 1.20399}
case vout_rise vout line_rise {vdd 2.5} {vout_min_v 1.19551 vout_max_v 1.22401}
case vout_on_vin vout stuck_on_vin {vdd 2.5} {vout_min_v absent vout_max_v absent}
case line_droop line line_droop {vdd 2.5} {line_mv 8.5}
# a ready_n that its driver pulls high leaves its level once the holds are released, and voids the sweep
case line_ready_high line ready_high {vdd 2.5} {line_mv absent}
# a 20 nA driver against the hold sends only 20 nA into it, and shows once the holds are released
case line_weak_driver line weak_ready_high {vdd 2.5} {line_mv absent}
case vout_weak_driver vout weak_ready_high {vdd 2.5} {vout_min_v absent vout_max_v absent}

# gm / (s C (1 + s / wp)): 51.83 deg at wp = 1000 rad/s, 72.37 deg at 3000 rad/s; the follower break never
# reaches unity gain and gets 180 deg
case loop_1000 loop loop_1000_gate {vdd 2.5 iload 1u esr 10m} {pm_deg 51.83 follower_pm_deg 180}
case loop_3000 loop loop_3000_gate {vdd 2.5 iload 1u esr 0.5} {pm_deg 72.37}
case loop_dead_bias loop dead_bias_gate {vdd 2.5 iload 1u esr 10m} {pm_deg absent}
# an opened circuit that is itself unstable gives no margin at the pass gate
case loop_unstable_opened loop unstable_follower_gate {vdd 2.5 iload 1u esr 10m} {pm_deg absent}

# ready_n edges of the sag run and of the load-ramp run
case edges_sag overload edges_sag {vdd 1.6 sag 1} {ready_edges 3}
case edges_load overload edges_load {vdd 1.6 sag 0} {ready_edges 3}

# VIN edges 1.6 to 3.3 V and back: 1.2 V + 5 mV/V (VIN - 2.5) - 100 Ohm x (Iload + 100 nA of divider)
case line_transient_10u line_transient line_droop {vdd 2.5 iload 10u} {vout_min_v 1.19449 vout_max_v 1.20299 ready_edges 0}
case line_transient_200u line_transient line_droop {vdd 2.5 iload 200u} {vout_min_v 1.17549 vout_max_v 1.18399 ready_edges 0}
case line_transient_on_vin line_transient stuck_on_vin {vdd 2.5 iload 10u} {vout_min_v absent ready_edges absent}
# two pulses inside the window count, the one before it does not
case line_transient_edges line_transient edges_late {vdd 2.5 iload 10u} {ready_edges 4}

# recovery through 200 Ohm after a 1 Ohm short: tau ln(0.995 / 0.02)
case short_200 short stiff_200 {vdd 2.5} {recover_ms 0.781}
case short_on_vin short stuck_on_vin {vdd 2.5} {recover_ms absent}
# a VOUT that comes back 200 mV high never recovers: the whole 4 ms window
case short_overshoot short short_overshoot {vdd 2.5} {recover_ms 4}
