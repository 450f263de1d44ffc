* Stand-ins for ORASIS with known answers, for testing the benches' measurements
* Each subcircuit is renamed to orasis by the test runner.

* bias probe shared by the stand-ins: 50 mV across the bias resistor
.subckt probe_ibias VSS
vrs rs VSS 50m
.ends probe_ibias

* the hand-off nets that the benches steer, each held by 1 TOhm
.subckt state_nets ea_ok uvlo_ok ea_flag vref ready_n VSS
r1 ea_ok VSS 1t
r2 uvlo_ok VSS 1t
r3 ea_flag VSS 1t
r4 vref VSS 1t
r5 ready_n VSS 1t
.ends state_nets

* first-order rise: 1.2 V through 100 Ohm from 0.5 ms
.subckt rc_rise VIN VOUT VSENSE VSS
xnets ea_ok uvlo_ok ea_flag vref ready_n VSS state_nets
rdiv VSENSE VSS 12meg
vstep drive VSS pwl(0 0 0.5m 0 0.5001m 1.2)
rout drive VOUT 100
vtie vsw VOUT 0
xibias VSS probe_ibias
.ends rc_rise

* rise, then a 100 mV bump from 2 ms to 2.5 ms
.subckt bump VIN VOUT VSENSE VSS
xnets ea_ok uvlo_ok ea_flag vref ready_n VSS state_nets
rdiv VSENSE VSS 12meg
vstep drive VSS pwl(0 0 1m 1.2 2m 1.2 2.01m 1.3 2.5m 1.3 2.51m 1.2)
rout drive VOUT 1
vtie vsw VOUT 0
xibias VSS probe_ibias
.ends bump

* ideal 1.2 V behind 200 Ohm, with the reference supply on VOUT
.subckt stiff_200 VIN VOUT VSENSE VSS
xnets ea_ok uvlo_ok ea_flag vref ready_n VSS state_nets
rdiv VSENSE VSS 12meg
vset drive VSS 1.2
rout drive VOUT 200
vtie vsw VOUT 0
vready ready_n VSS 0
xibias VSS probe_ibias
.ends stiff_200

* the same, but with the reference supply left on VIN
.subckt stuck_on_vin VIN VOUT VSENSE VSS
xnets ea_ok uvlo_ok ea_flag vref ready_n VSS state_nets
rdiv VSENSE VSS 12meg
vset drive VSS 1.2
rout drive VOUT 200
vtie vsw VIN 0
vready ready_n VIN 0
xibias VSS probe_ibias
.ends stuck_on_vin

* the same, with a dead bias reference
.subckt dead_bias VIN VOUT VSENSE VSS
xnets ea_ok uvlo_ok ea_flag vref ready_n VSS state_nets
rdiv VSENSE VSS 12meg
vset drive VSS 1.2
rout drive VOUT 200
vtie vsw VOUT 0
vready ready_n VSS 0
xibias VSS dead_probe
.ends dead_bias
.subckt dead_probe VSS
vrs rs VSS 0
.ends dead_probe

* 1 uA from VIN and 1.2 V from an ideal source
.subckt one_microamp VIN VOUT VSENSE VSS
xnets ea_ok uvlo_ok ea_flag vref ready_n VSS state_nets
rdiv VSENSE VSS 12meg
rsupply VIN VSS 3.3meg
vset drive VSS 1.2
rout drive VOUT 200
vtie vsw VOUT 0
xibias VSS probe_ibias
.ends one_microamp

* Vout = 1.2 V + 5 mV/V x (VIN - 2.5 V) - 100 Ohm x Iout
.subckt line_droop VIN VOUT VSENSE VSS
xnets ea_ok uvlo_ok ea_flag vref ready_n VSS state_nets
rdiv VSENSE VSS 12meg
eset drive VSS vol='1.2 + 0.005 * (V(VIN) - 2.5)'
rout drive VOUT 100
vtie vsw VOUT 0
xibias VSS probe_ibias
.ends line_droop

* Vout rises with load: 1.2 V + 5 mV/V x (VIN - 2.5 V) + 100 Ohm x Iout. The rise follows the
* delivered current through a 0.2 ms filter, because a bare negative output resistance with the
* output capacitor is unstable in a transient.
.subckt line_rise VIN VOUT VSENSE VSS
xnets ea_ok uvlo_ok ea_flag vref ready_n VSS state_nets
rdiv VSENSE VSS 12meg
bdrop rise_raw VSS v='100 * i(vout_meter)'
rrise rise_raw rise 1k
crise rise VSS 200n
bset drive VSS v='1.2 + 0.005 * (V(VIN) - 2.5) + V(rise)'
vout_meter drive VOUT 0
vtie vsw VOUT 0
xibias VSS probe_ibias
.ends line_rise

* ready_n: three pulses once VIN has sagged below 1.55 V, none at 1.6 V
.subckt edges_sag VIN VOUT VSENSE VSS
xnets ea_ok uvlo_ok ea_flag vref ready_n VSS state_nets
rdiv VSENSE VSS 12meg
vset drive VSS 1.2
rout drive VOUT 1
vtie vsw VOUT 0
bready ready_n VSS v='V(VIN) * (V(VIN) < 1.55 && ((time > 5m && time < 5.5m) || (time > 6m && time < 6.5m) || (time > 7m && time < 7.5m)) ? 1 : 0)'
xibias VSS probe_ibias
.ends edges_sag

* ready_n: pulses at 1, 1.5 and 3 ms while VIN stays above 1.55 V
.subckt edges_load VIN VOUT VSENSE VSS
xnets ea_ok uvlo_ok ea_flag vref ready_n VSS state_nets
rdiv VSENSE VSS 12meg
vset drive VSS 1.2
rout drive VOUT 1
vtie vsw VOUT 0
bready ready_n VSS v='V(VIN) * (V(VIN) > 1.55 && ((time > 1m && time < 1.2m) || (time > 1.5m && time < 1.7m) || (time > 3m && time < 3.2m)) ? 1 : 0)'
xibias VSS probe_ibias
.ends edges_load

* ready_n: a pulse at 3 ms, before the line bench's window, and pulses at 8 and 11 ms inside it
.subckt edges_late VIN VOUT VSENSE VSS
xnets ea_ok uvlo_ok ea_flag vref ready_n VSS state_nets
rdiv VSENSE VSS 12meg
vset drive VSS 1.2
rout drive VOUT 1
vtie vsw VOUT 0
bready ready_n VSS v='V(VIN) * (((time > 3m && time < 3.2m) || (time > 8m && time < 8.2m) || (time > 11m && time < 11.2m)) ? 1 : 0)'
xibias VSS probe_ibias
.ends edges_late

* ideal 1.2 V behind 200 Ohm that comes back at 1.4 V once a short has pulled VOUT down
.subckt short_overshoot VIN VOUT VSENSE VSS
xnets ea_ok uvlo_ok ea_flag vref ready_n VSS state_nets
rdiv VSENSE VSS 12meg
bset drive VSS v='time > 0.35m ? 1.4 : 1.2'
rout drive VOUT 200
vtie vsw VOUT 0
xibias VSS probe_ibias
.ends short_overshoot

* line_droop whose ready_n is driven high through 100 kOhm, as a handed-back macro would drive it
.subckt ready_high VIN VOUT VSENSE VSS
xnets ea_ok uvlo_ok ea_flag vref ready_n VSS state_nets
rdiv VSENSE VSS 12meg
eset drive VSS vol='1.2 + 0.005 * (V(VIN) - 2.5)'
rout drive VOUT 100
vtie vsw VOUT 0
rready ready_n VIN 100k
xibias VSS probe_ibias
.ends ready_high

* line_droop whose ready_n a 20 nA driver pulls towards VIN, which its hold current alone would hide
.subckt weak_ready_high VIN VOUT VSENSE VSS
xnets ea_ok uvlo_ok ea_flag vref ready_n VSS state_nets
rdiv VSENSE VSS 12meg
eset drive VSS vol='1.2 + 0.005 * (V(VIN) - 2.5)'
rout drive VOUT 100
vtie vsw VOUT 0
bready VIN ready_n i=20n * min(max((v(VIN) - v(ready_n)) * 10, 0), 1)
cready ready_n VSS 10f
xibias VSS probe_ibias
.ends weak_ready_high

* Loop stand-ins for the bench that breaks the loop at the pass gate. The error path drives the
* pass gate through 100 kOhm into a 100 kOhm gate load, and 2 mS from the gate gives 1 mS overall
* behind a pole at 1000 rad/s. The follower break carries a loop gain of 0.01, which never
* crosses unity.
.subckt loop_1000_gate VIN VOUT VSENSE VSS gate_drive pass_gate ea_drive follower_gate
xnets ea_ok uvlo_ok ea_flag vref ready_n VSS state_nets
rdiv VSENSE VSS 12meg
eerr err VSS vol='1.2 - V(VSENSE)'
rpole err pole 1meg
cpole pole VSS 1n
edrive drive VSS pole VSS 1
rdrive drive gate_drive 100k
rgate pass_gate VSS 100k
gout VSS VOUT pass_gate VSS 2m
rpass VOUT VSS 10meg
vtie vsw VSENSE 0
efollow ea_source VSS follower_gate VSS 0.01
rfollow ea_source ea_drive 1k
rgatef follower_gate VSS 1meg
xibias VSS probe_ibias
.ends loop_1000_gate

* the same with the pole at 3000 rad/s
.subckt loop_3000_gate VIN VOUT VSENSE VSS gate_drive pass_gate ea_drive follower_gate
xnets ea_ok uvlo_ok ea_flag vref ready_n VSS state_nets
rdiv VSENSE VSS 12meg
eerr err VSS vol='1.2 - V(VSENSE)'
rpole err pole 1meg
cpole pole VSS 333.333p
edrive drive VSS pole VSS 1
rdrive drive gate_drive 100k
rgate pass_gate VSS 100k
gout VSS VOUT pass_gate VSS 2m
rpass VOUT VSS 10meg
vtie vsw VSENSE 0
efollow ea_source VSS follower_gate VSS 0.01
rfollow ea_source ea_drive 1k
rgatef follower_gate VSS 1meg
xibias VSS probe_ibias
.ends loop_3000_gate

* loop_1000_gate whose opened circuit is unstable: a positive-feedback gain of 2 at the follower break
.subckt unstable_follower_gate VIN VOUT VSENSE VSS gate_drive pass_gate ea_drive follower_gate
xnets ea_ok uvlo_ok ea_flag vref ready_n VSS state_nets
rdiv VSENSE VSS 12meg
eerr err VSS vol='1.2 - V(VSENSE)'
rpole err pole 1meg
cpole pole VSS 1n
edrive drive VSS pole VSS 1
rdrive drive gate_drive 100k
rgate pass_gate VSS 100k
gout VSS VOUT pass_gate VSS 2m
rpass VOUT VSS 10meg
vtie vsw VSENSE 0
efollow ea_source VSS follower_gate VSS 2
rfollow ea_source ea_drive 1k
rgatef follower_gate VSS 1meg
xibias VSS probe_ibias
.ends unstable_follower_gate

* loop_1000_gate with a dead bias reference
.subckt dead_bias_gate VIN VOUT VSENSE VSS gate_drive pass_gate ea_drive follower_gate
xnets ea_ok uvlo_ok ea_flag vref ready_n VSS state_nets
rdiv VSENSE VSS 12meg
eerr err VSS vol='1.2 - V(VSENSE)'
rpole err pole 1meg
cpole pole VSS 1n
edrive drive VSS pole VSS 1
rdrive drive gate_drive 100k
rgate pass_gate VSS 100k
gout VSS VOUT pass_gate VSS 2m
rpass VOUT VSS 10meg
vtie vsw VSENSE 0
efollow ea_source VSS follower_gate VSS 0.01
rfollow ea_source ea_drive 1k
rgatef follower_gate VSS 1meg
xibias VSS dead_probe
.ends dead_bias_gate
