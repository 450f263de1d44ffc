* ORASIS top level

.subckt orasis VIN VOUT VSENSE VSS

* Bias from VIN, so the regulator and its logic stay biased while a short holds VOUT and vsw at zero
xibias VIN VSS ib_vref ib_ldo ib_uvlo ib_ovp ibias

* reference, supplied from vsw
xvref vsw VSS ib_vref vref vref
xmux VIN VOUT ready_n vsw VSS supply_mux

* regulator
xldo VIN VOUT VSENSE VSS vref ib_ldo ea_ok ea_flag ldo

* supervision and hand-off logic, supplied from VIN
xuvlo VIN VSS vsw vref ib_uvlo uvlo_ok ovp_tap uvlo
xovp VIN VSS vref ib_ovp uvlo_ok ovp_tap ovp
xctrl VIN VSS ea_flag uvlo_ok ea_ok ready_n ctrl

.ends orasis
