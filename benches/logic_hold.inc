* ORASIS handed-off state for DC and AC benches: the logic nets tied through 10 kOhm to hold rails
* (instance xdut, supply node vin)

* Each hold rail has its ammeter. A driver that pulls its net the other way sends tens of uA
* into the rail, while ratioed nets at their own level give bias-sized currents, so the deck's
* state check requires both rail currents to stay below 1 uA.
vhold_high hold_high vin 0
vhold_low hold_low 0 0

rhold_ready_n xdut.ready_n hold_low 10k
rhold_ea_ok xdut.ea_ok hold_high 10k
rhold_uvlo_ok xdut.uvlo_ok hold_high 10k
rhold_ea_flag xdut.ea_flag hold_high 10k
rhold_xibias_st xdut.xibias.st hold_low 10k
rhold_xldo_cmp_out xdut.xldo.cmp_out hold_high 10k
rhold_xldo_ea_okb xdut.xldo.ea_okb hold_low 10k
rhold_xldo_cmp_n xdut.xldo.cmp_n hold_low 10k
rhold_xldo_nob xdut.xldo.nob hold_low 10k
rhold_xldo_bon xdut.xldo.bon hold_high 10k
rhold_xctrl_flag_n xdut.xctrl.flag_n hold_low 10k
rhold_xctrl_uvlo_n xdut.xctrl.uvlo_n hold_low 10k
rhold_xctrl_sn xdut.xctrl.sn hold_low 10k
rhold_xuvlo_cmp xdut.xuvlo.cmp hold_high 10k
rhold_xuvlo_cmpb xdut.xuvlo.cmpb hold_low 10k
rhold_xuvlo_cmpok xdut.xuvlo.cmpok hold_high 10k
rhold_xuvlo_gdb xdut.xuvlo.gdb hold_low 10k
rhold_xuvlo_gok xdut.xuvlo.gok hold_high 10k
rhold_xuvlo_nor xdut.xuvlo.nor hold_high 10k
rhold_xmux_sel xdut.xmux.sel hold_high 10k
rhold_xmux_gate_out xdut.xmux.gate_out hold_low 10k
rhold_xovp_arm_n xdut.xovp.arm_n hold_low 10k
rhold_xovp_drive xdut.xovp.drive hold_low 10k
