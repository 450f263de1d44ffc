ORASIS over-voltage clamp with 1 mA forced into VIN
.include cells/orasis.spice

* 1 mA into the supercapacitor node from zero
iforce 0 vin pwl(0 0 10u 1m)
cin vin 0 1u

* output: 1 uF with ESR, 10 uA at 1.2 V
xdut vin vout vout 0 orasis
cout vout cesr 1u
resr cesr 0 0.1
rload vout 0 120k

.ic v(vin)=0 v(vout)=0
.tran 10u 7m uic
.control
save v(vin) v(vout)
run
meas tran vin_max_v max v(vin)
meas tran vin_end_v find v(vin) at=7m
.endc
.end
