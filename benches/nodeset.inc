* ORASIS handed-off state: nodesets on the macro's inner nets (instance xdut, supply parameter vin_dc)

* Steer the operating point onto the handed-off branch. The values are those at the end of
* a cold start at tt, 3.3 V; nodes that hang from VIN follow vin_dc.
.nodeset v(xdut.vsw)=1.2 v(xdut.vref)=0.6 v(xdut.ready_n)=0
.nodeset v(xdut.ea_ok)={vin_dc} v(xdut.uvlo_ok)={vin_dc} v(xdut.ea_flag)={vin_dc}
.nodeset v(xdut.xibias.n1)=0.47 v(xdut.xibias.n2)={vin_dc - 0.61} v(xdut.xibias.st)=0
.nodeset v(xdut.xvref.rail)=0.84 v(xdut.xvref.gate1)=0.43 v(xdut.xvref.gate2)=0.55
.nodeset v(xdut.xvref.gate3)=0.66 v(xdut.xvref.vbe)=0.55 v(xdut.xvref.tap)=0.29
.nodeset v(xdut.xvref.mid1)=0.40 v(xdut.xvref.mid2)=0.50 v(xdut.xvref.nbias)=0.44
.nodeset v(xdut.xldo.ea_out)=0.43 v(xdut.xldo.pg)={vin_dc - 0.62} v(xdut.xldo.fold)=0.44
.nodeset v(xdut.xldo.fb)=0.6 v(xdut.xldo.cmp_out)={vin_dc} v(xdut.xldo.ea_okb)=0
.nodeset v(xdut.xldo.cmp_n)=0 v(xdut.xldo.nob)=0 v(xdut.xldo.bon)={vin_dc}
.nodeset v(xdut.xctrl.flag_n)=0 v(xdut.xctrl.uvlo_n)=0 v(xdut.xctrl.sn)=0
.nodeset v(xdut.xuvlo.cmp)={vin_dc} v(xdut.xuvlo.cmpb)=0 v(xdut.xuvlo.cmpok)={vin_dc}
.nodeset v(xdut.xuvlo.gd)=0.05 v(xdut.xuvlo.gdb)=0 v(xdut.xuvlo.gok)={vin_dc}
.nodeset v(xdut.xuvlo.nor)={vin_dc} v(xdut.xmux.sel)={vin_dc} v(xdut.xmux.gate_out)=0
.nodeset v(xdut.xovp.arm_n)=0 v(xdut.xovp.drive)=0
