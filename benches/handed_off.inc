* ORASIS with its output network, for benches that start in the handed-off state
* The deck defines vin (the supply node), load (the load node) and the parameter vin_dc.

* macro pins through ammeters, so the deck can compare delivered and drawn current
xdut vin vout_pin vsense_pin 0 orasis
vpin_out vout_pin vout 0
vpin_sense vout vsense_pin 0

* 1 uF with ESR at the load
cout vout cesr 1u
resr cesr 0 {esr}

* regulated output
.nodeset v(vout)=1.2
