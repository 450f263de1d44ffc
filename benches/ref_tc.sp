ORASIS reference drift over temperature
.include cells/orasis.spice

* reference on the regulated rail, bias from VIN
vsw vsw 0 {vreg}
vin vin 0 {vdd}
xbias vin 0 ib_vref ib_ldo ib_uvlo ib_ovp ibias
xref vsw 0 ib_vref vref vref

* the other bias outputs into diode loads
xload_ldo ib_ldo ib_ldo vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_uvlo ib_uvlo ib_uvlo vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ovp ib_ovp ib_ovp vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1

* comparator and amplifier gates on vref
cload vref 0 1p

* One operating point a temperature, each found afresh: ngspice's DC temperature sweep followed its
* first point at 0 C into a solution near 10 mV at ss with wcs passives, which an operating point
* of the same deck at 0 C does not find and a kicked transient from 0.603 V does not leave.
.control
save v(vref)
set values = ( )
foreach celsius 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70
  option temp=$celsius
  op
  let now = v(vref)
  set values = ( $values $&now )
end
let vmax = 0
let vmin = 100
let vsum = 0
let count = 0
foreach value $values
  let vsum = vsum + $value
  let count = count + 1
  if $value gt vmax
    let vmax = $value
  end
  if $value lt vmin
    let vmin = $value
  end
end
let vavg = vsum / count
echo "vmax = $&vmax"
echo "vmin = $&vmin"
echo "vavg = $&vavg"
echo "points = $&count"
let drift_ppm_c = (vmax - vmin) / (vavg * 70) * 1e6
echo "drift_ppm_c = $&drift_ppm_c"
.endc
.end
