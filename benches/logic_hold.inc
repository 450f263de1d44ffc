* ORASIS handed-off state for DC and AC benches: the logic nets held at their levels
* (instance xdut, supply node vin)

* Each net is tied to its hold rail through 100 uS (10 kOhm) for the operating point and every
* DC and AC analysis, ramped down to 0.1 nS between 20 and 21 us of a transient. The release
* transient shows that the steered state holds by itself, because a driver that disagrees with
* its hold, however weak, then pulls its net away.
.func hold_g() {100u * (1 - min(max((time - 20u) / 1u, 0), 1)) + 0.1n}
vhold_high hold_high vin 0
vhold_low hold_low 0 0

* count of held nets more than half the supply away from their hold rail
rdisagree disagree 0 1

bhold_ready_n xdut.ready_n hold_low i=(v(xdut.ready_n) - v(hold_low)) * hold_g()
bhold_ea_ok xdut.ea_ok hold_high i=(v(xdut.ea_ok) - v(hold_high)) * hold_g()
bhold_uvlo_ok xdut.uvlo_ok hold_high i=(v(xdut.uvlo_ok) - v(hold_high)) * hold_g()
bhold_ea_flag xdut.ea_flag hold_high i=(v(xdut.ea_flag) - v(hold_high)) * hold_g()
bhold_xibias_st xdut.xibias.st hold_low i=(v(xdut.xibias.st) - v(hold_low)) * hold_g()
bhold_xldo_cmp_out xdut.xldo.cmp_out hold_high i=(v(xdut.xldo.cmp_out) - v(hold_high)) * hold_g()
bhold_xldo_ea_okb xdut.xldo.ea_okb hold_low i=(v(xdut.xldo.ea_okb) - v(hold_low)) * hold_g()
bhold_xldo_cmp_n xdut.xldo.cmp_n hold_low i=(v(xdut.xldo.cmp_n) - v(hold_low)) * hold_g()
bhold_xldo_nob xdut.xldo.nob hold_low i=(v(xdut.xldo.nob) - v(hold_low)) * hold_g()
bhold_xldo_bon xdut.xldo.bon hold_high i=(v(xdut.xldo.bon) - v(hold_high)) * hold_g()
bhold_xldo_nobq xdut.xldo.nobq hold_low i=(v(xdut.xldo.nobq) - v(hold_low)) * hold_g()
bhold_xctrl_flag_n xdut.xctrl.flag_n hold_low i=(v(xdut.xctrl.flag_n) - v(hold_low)) * hold_g()
bhold_xctrl_uvlo_n xdut.xctrl.uvlo_n hold_low i=(v(xdut.xctrl.uvlo_n) - v(hold_low)) * hold_g()
bhold_xctrl_sn xdut.xctrl.sn hold_low i=(v(xdut.xctrl.sn) - v(hold_low)) * hold_g()
bhold_xuvlo_cmp xdut.xuvlo.cmp hold_high i=(v(xdut.xuvlo.cmp) - v(hold_high)) * hold_g()
bhold_xuvlo_cmpb xdut.xuvlo.cmpb hold_low i=(v(xdut.xuvlo.cmpb) - v(hold_low)) * hold_g()
bhold_xuvlo_cmpok xdut.xuvlo.cmpok hold_high i=(v(xdut.xuvlo.cmpok) - v(hold_high)) * hold_g()
bhold_xuvlo_gdb xdut.xuvlo.gdb hold_low i=(v(xdut.xuvlo.gdb) - v(hold_low)) * hold_g()
bhold_xuvlo_gok xdut.xuvlo.gok hold_high i=(v(xdut.xuvlo.gok) - v(hold_high)) * hold_g()
bhold_xuvlo_nor xdut.xuvlo.nor hold_high i=(v(xdut.xuvlo.nor) - v(hold_high)) * hold_g()
bhold_xmux_sel xdut.xmux.sel hold_high i=(v(xdut.xmux.sel) - v(hold_high)) * hold_g()
bhold_xmux_gate_out xdut.xmux.gate_out hold_low i=(v(xdut.xmux.gate_out) - v(hold_low)) * hold_g()
bhold_xovp_arm_n xdut.xovp.arm_n hold_low i=(v(xdut.xovp.arm_n) - v(hold_low)) * hold_g()
bhold_xovp_drive xdut.xovp.drive hold_low i=(v(xdut.xovp.drive) - v(hold_low)) * hold_g()

bcheck_ready_n 0 disagree i=u(abs(v(xdut.ready_n) - v(hold_low)) - v(vin) / 2)
bcheck_ea_ok 0 disagree i=u(abs(v(xdut.ea_ok) - v(hold_high)) - v(vin) / 2)
bcheck_uvlo_ok 0 disagree i=u(abs(v(xdut.uvlo_ok) - v(hold_high)) - v(vin) / 2)
bcheck_ea_flag 0 disagree i=u(abs(v(xdut.ea_flag) - v(hold_high)) - v(vin) / 2)
bcheck_xibias_st 0 disagree i=u(abs(v(xdut.xibias.st) - v(hold_low)) - v(vin) / 2)
bcheck_xldo_cmp_out 0 disagree i=u(abs(v(xdut.xldo.cmp_out) - v(hold_high)) - v(vin) / 2)
bcheck_xldo_ea_okb 0 disagree i=u(abs(v(xdut.xldo.ea_okb) - v(hold_low)) - v(vin) / 2)
bcheck_xldo_cmp_n 0 disagree i=u(abs(v(xdut.xldo.cmp_n) - v(hold_low)) - v(vin) / 2)
bcheck_xldo_nob 0 disagree i=u(abs(v(xdut.xldo.nob) - v(hold_low)) - v(vin) / 2)
bcheck_xldo_bon 0 disagree i=u(abs(v(xdut.xldo.bon) - v(hold_high)) - v(vin) / 2)
bcheck_xldo_nobq 0 disagree i=u(abs(v(xdut.xldo.nobq) - v(hold_low)) - v(vin) / 2)
bcheck_xctrl_flag_n 0 disagree i=u(abs(v(xdut.xctrl.flag_n) - v(hold_low)) - v(vin) / 2)
bcheck_xctrl_uvlo_n 0 disagree i=u(abs(v(xdut.xctrl.uvlo_n) - v(hold_low)) - v(vin) / 2)
bcheck_xctrl_sn 0 disagree i=u(abs(v(xdut.xctrl.sn) - v(hold_low)) - v(vin) / 2)
bcheck_xuvlo_cmp 0 disagree i=u(abs(v(xdut.xuvlo.cmp) - v(hold_high)) - v(vin) / 2)
bcheck_xuvlo_cmpb 0 disagree i=u(abs(v(xdut.xuvlo.cmpb) - v(hold_low)) - v(vin) / 2)
bcheck_xuvlo_cmpok 0 disagree i=u(abs(v(xdut.xuvlo.cmpok) - v(hold_high)) - v(vin) / 2)
bcheck_xuvlo_gdb 0 disagree i=u(abs(v(xdut.xuvlo.gdb) - v(hold_low)) - v(vin) / 2)
bcheck_xuvlo_gok 0 disagree i=u(abs(v(xdut.xuvlo.gok) - v(hold_high)) - v(vin) / 2)
bcheck_xuvlo_nor 0 disagree i=u(abs(v(xdut.xuvlo.nor) - v(hold_high)) - v(vin) / 2)
bcheck_xmux_sel 0 disagree i=u(abs(v(xdut.xmux.sel) - v(hold_high)) - v(vin) / 2)
bcheck_xmux_gate_out 0 disagree i=u(abs(v(xdut.xmux.gate_out) - v(hold_low)) - v(vin) / 2)
bcheck_xovp_arm_n 0 disagree i=u(abs(v(xdut.xovp.arm_n) - v(hold_low)) - v(vin) / 2)
bcheck_xovp_drive 0 disagree i=u(abs(v(xdut.xovp.drive) - v(hold_low)) - v(vin) / 2)
