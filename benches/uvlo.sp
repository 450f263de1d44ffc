ORASIS UVLO thresholds from a slow supply ramp
.include cells/orasis.spice

* Before the hand-off the reference runs from VIN, so vsw is VIN here. VIN rises to 1.2 V,
* then at 50 mV/ms to vdd and back to 1.2 V.
.param top = {2m + (vdd - 1.2) / 50}
vsrc src 0 pwl(0 0 2m 1.2 {top} {vdd} {2 * top - 2m} 1.2)
vtop top_value 0 {top}
rsrc src vin 10
xbias vin 0 ib_vref ib_ldo ib_uvlo ib_ovp ibias
xref vin 0 ib_vref vref vref
xuvlo vin 0 vin vref ib_uvlo uvlo_ok ovp_tap uvlo

* the other bias outputs into diode loads
xload_ldo ib_ldo ib_ldo vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ovp ib_ovp ib_ovp vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1

.param step_scale = 1
.tran {(2 * top - 2m) / 2000 * step_scale} {2 * top - 2m}
.control
save v(vin) v(uvlo_ok)
run
let turn = @vtop[dc]
let finish = 2 * turn - 2m
let half = v(vin) / 2
let above = v(uvlo_ok) - half

* thresholds: the last rise before the top of the ramp and the first fall after it
meas tran t_rise when above=0 rise=last from=2m to=$&turn
meas tran t_fall when above=0 fall=1 from=$&turn to=$&finish
meas tran rise_v find v(vin) at=t_rise
meas tran fall_v find v(vin) at=t_fall

* count every rise of uvlo_ok over the whole run, start-up glitches included
let high = above gt 0
let n = length(high)
let step = high[1,n-1] - high[0,n-2]
let uvlo_rises = mean(step gt 0) * length(step)
echo "uvlo_rises = $&uvlo_rises"
.endc
.end
