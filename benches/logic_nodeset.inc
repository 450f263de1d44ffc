* ORASIS handed-off state: nodesets on the logic nets (instance xdut, supply parameter vin_dc)

.nodeset v(xdut.ready_n)=0 v(xdut.ea_ok)={vin_dc} v(xdut.uvlo_ok)={vin_dc} v(xdut.ea_flag)={vin_dc}
.nodeset v(xdut.xibias.st)=0 v(xdut.xldo.cmp_out)={vin_dc} v(xdut.xldo.ea_okb)=0
.nodeset v(xdut.xldo.cmp_n)=0 v(xdut.xldo.nob)=0 v(xdut.xldo.bon)={vin_dc}
.nodeset v(xdut.xctrl.flag_n)=0 v(xdut.xctrl.uvlo_n)=0 v(xdut.xctrl.sn)=0
.nodeset v(xdut.xuvlo.cmp)={vin_dc} v(xdut.xuvlo.cmpb)=0 v(xdut.xuvlo.cmpok)={vin_dc}
.nodeset v(xdut.xuvlo.gdb)=0 v(xdut.xuvlo.gok)={vin_dc} v(xdut.xuvlo.nor)={vin_dc}
.nodeset v(xdut.xmux.sel)={vin_dc} v(xdut.xmux.gate_out)=0 v(xdut.xovp.arm_n)=0 v(xdut.xovp.drive)=0
