* ORASIS handed-off state: the logic nets held while the operating point is found, then released (instance xdut, supply parameter vin_dc)

.ic v(xdut.ready_n)=0 v(xdut.ea_ok)={vin_dc} v(xdut.uvlo_ok)={vin_dc} v(xdut.ea_flag)={vin_dc}
.ic v(xdut.xibias.st)=0 v(xdut.xldo.cmp_out)={vin_dc} v(xdut.xldo.ea_okb)=0
.ic v(xdut.xldo.cmp_n)=0 v(xdut.xldo.nob)=0 v(xdut.xldo.bon)={vin_dc}
.ic v(xdut.xldo.nobq)=0 v(xdut.xldo.nand_s)=0
.ic v(xdut.xctrl.flag_n)=0 v(xdut.xctrl.uvlo_n)=0 v(xdut.xctrl.sn)=0
.ic v(xdut.xuvlo.cmp)={vin_dc} v(xdut.xuvlo.cmpb)=0 v(xdut.xuvlo.cmpok)={vin_dc}
.ic v(xdut.xuvlo.gdb)=0 v(xdut.xuvlo.gok)={vin_dc} v(xdut.xuvlo.nor)={vin_dc}
.ic v(xdut.xmux.sel)={vin_dc} v(xdut.xmux.gate_out)=0 v(xdut.xovp.arm_n)=0 v(xdut.xovp.drive)=0

* A bench that starts from this steered state takes ngspice's Sparse solver, not the configuration's
* KLU, whose DC methods miss or leave unsettled the steered operating point of some benches (Design
* failures, Sign-off over CI's time limit); the iq and ovp benches set KLU again after this include
.option sparse
