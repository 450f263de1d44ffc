Design failures
===============

Each entry is a failure met while the first complete regulator was built, with its cause and its fix. Figures are from schematic simulations in ngspice 45 with the IHP SG13G2 models.

VOUT switch with its n-well on VIN
----------------------------------

The VOUT-to-vsw switch of the multiplexer was first given its n-well on VIN. At ss, 0 C, VIN 3.3 V and VOUT 1.14 V the 2.1 V of body bias left a 10 um wide sg13_hv_pmos passing 35 pA at 10 mV, so no practical width met the 3 mV drop at the reference current. The switch now has its n-well on vsw, the higher of its own two rails, and a 4 um switch drops under 1 mV at 200 nA at the slow corner.

Bias start-up by leakage alone
------------------------------

A start-up node pulled up only by the off-state leakage of an sg13_hv_pmos rose far too slowly: the leakage of a 10 um device was 10 fA at ss, 0 C. The start-up node of ibias is now also coupled to the supply by a 100 fF MIM capacitor, so the supply ramp itself turns the start-up device on, and the leakage keeps it on after a slow ramp.

Reference sensitive to its bias current
---------------------------------------

The first reference moved by about 10 mV per nA of bias current, because the narrow device of each PTAT cell ran in moderate inversion and the stack current flowed into the divider tap. With the bias reference's corner spread (6.4 to 17 nA) it would have missed the 2% spread. Each cell was turned round, so the dense device is the diode and both devices sit in deep weak inversion, and sinks at the tap cancel the stack current. The sensitivity is now 0.19 mV per nA at tt.

Reference overshoot during a fast ramp
--------------------------------------

An intermediate reference drove vref to 2.2 V on a 1 ms ramp to 2.5 V, because its sinks started later than its sources. A start-up guard on the internal rail and a sink reference of eight fingers bound the low-voltage nodes during the ramp.

Whole-circuit transient stopped at the npn13G2
----------------------------------------------

The cold start stopped with "timestep too small" on the npn13G2 of the reference, at different times from 0.24 ms to 2.5 ms depending on the save list and the step limit. Setting the HBT self-heating off (selft=0) made it stop earlier, and a slower turn-on of the VOUT switch did not help. Gear integration with reltol=1e-4, abstol=1e-14, vntol=1e-8 and trtol=1 carries every transient through at the three corners, with the kit's default self-heating. The slower switch turn-on (about 5 us) was kept, because it lets the mirror gates on vsw follow the hand-off step.

Regulator came back high after a short on VOUT
----------------------------------------------

With the bias reference on vsw, a 1 Ohm short on VOUT took vsw and every bias to zero, ready_n stayed low on leakage, and after the release VOUT came back at 1.40 V (tt, 3.3 V) and 1.49 V (tt, 1.6 V), which the regulator cannot discharge. The bias reference now runs from VIN, so the logic hands vsw back to VIN within microseconds of the short. The error amplifier still wound up during the short, because the device that pulls its output down while the follower is cut off (MA9) sank only about as much as the amplifier sources. MA9 was widened from 4 um to 40 um. The short now recovers in 0.44 to 2.7 ms, except at the fast corner with VIN 3.3 V, where VOUT returns at 1.31 V: there MA9's current must also pass through the follower's bias sink, which leaves it short of the amplifier's 40 nA. This case is listed as open.

Steered operating point did not converge
----------------------------------------

At the slow corner no operating point with the multiplexer and the control logic in circuit converged from .nodeset alone, with or without gmin and source stepping, and ngspice's fallback returned a state with vref at 0.23 V. Transient benches now hold the logic nets with .ic while the operating point is found and release them at the start of the transient. DC and AC benches tie the logic nets through 10 kOhm to two hold rails, whose currents the state check requires to stay below 1 uA.

Error-amplifier offset from its split tail
------------------------------------------

The degenerated pair has one tail half on each side, so a tail mismatch of a few percent became an input offset across the 16.6 MOhm degeneration, about 20 mV sigma in ten mismatch samples at tt. The tail halves are now 32 um by 64 um and the load mirror runs in strong inversion (1 um by 100 um), which brought the offset to about 2 mV sigma in the same samples.

Measurement faults in the benches
---------------------------------

Three benches first measured the wrong thing, and each is now covered by a known-answer case in tests/cases:

* The loop bench took the phase margin from 180 degrees plus the unwrapped phase, which read 419 degrees at 1 uA because the broken loop starts at 180 degrees there. The margin is now the angle between the unity-gain crossing and -1.
* The UVLO bench took the first rise of uvlo_ok, a 6 us glitch at VIN 0.57 V while the bias starts. It now takes the last rise before the top of the ramp and counts every rise.
* The short bench took the last crossing of the 2% band, which was VOUT rising through it on its way to 1.40 V. A VOUT still outside the band at the end now counts as the whole 4 ms window.

Reference redrawn for matching did not start at slow
----------------------------------------------------

A reference redrawn for matching (larger units, every follower on its own mirror finger) reached 1.45 mV sigma on its own, but in the whole regulator at the slow corner it stayed at 0.16 V. The flag and the UVLO both accepted that level, so vsw was handed to a VOUT of 0.9 V. The cell was withdrawn and the previous reference restored, so the Vout rows with mismatch stay open. The guard's blind spot, which sees only the headroom on vsw, is kept as an open finding in the design review.
