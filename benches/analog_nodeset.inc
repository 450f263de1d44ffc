* ORASIS handed-off state: nodesets on the analog nets (instance xdut, supply parameter vin_dc)
* Values from the end of a cold start at tt, 3.3 V; nodes that hang from VIN follow vin_dc.

.nodeset v(xdut.vsw)=1.2 v(xdut.vref)=0.6
.nodeset v(xdut.xibias.n1)=0.47 v(xdut.xibias.n2)={vin_dc - 0.61}
.nodeset v(xdut.xvref.rail)=0.89 v(xdut.xvref.gate1)=0.45 v(xdut.xvref.gate2)=0.57
.nodeset v(xdut.xvref.gate3)=0.69 v(xdut.xvref.vbe)=0.54 v(xdut.xvref.tap)=0.27
.nodeset v(xdut.xvref.mid1)=0.38 v(xdut.xvref.mid2)=0.49 v(xdut.xvref.nbias)=0.41
.nodeset v(xdut.xldo.ea_out)=0.43 v(xdut.xldo.pg)={vin_dc - 0.62} v(xdut.xldo.fold)=0.44
.nodeset v(xdut.xldo.fb)=0.6 v(xdut.xuvlo.gd)=0.05
.nodeset v(xdut.xldo.rep)=0.40 v(xdut.xldo.zs)=0.81 v(xdut.xldo.zd)=0.33

* md_light sits a few mV below VIN at light load and about 0.2 V below at 200 uA. A nodeset of
* exactly VIN sent the OVP bench at slow to the unbiased state, so the hint lies between the two.
.nodeset v(xdut.xldo.md_light)={vin_dc - 0.1}
