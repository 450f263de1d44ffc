# ORASIS model fit

set root [pwd]
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)
set vreg $env(SIGNOFF_VREG)
set celsius $env(SIGNOFF_TEMP)
set pdk [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
source [file join $root benches fit.tcl]
cd $dir

# Load the kit's compact models, and the regulator's model where a deck names it
proc write_init {} {
    global pdk
    set handle [open .spiceinit w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
    foreach osdi {psp103 psp103_nqs r3_cmc mosvar} {
        puts $handle "osdi [file join $pdk $osdi.osdi]"
    }
    close $handle
}

# Run one deck; a failed or silent simulation stops the fit
proc simulate {name text} {
    set handle [open $name.sp w]
    puts $handle $text
    close $handle
    puts "model_fit: simulating $name"
    if {[catch {exec ngspice -b $name.sp >& $name.log} message]} {
        puts "model_fit: ngspice failed on $name: $message"
        exit 1
    }
    set handle [open $name.log]
    set log [read $handle]
    close $handle
    if {[catch {check_log $name $log} message]} {
        puts "model_fit: $message"
        exit 1
    }
    return $log
}

# Read the named figures that a deck printed as "name = value"
proc figures {name log names} {
    if {[catch {read_figures $name $log $names} result]} {
        puts "model_fit: $result"
        exit 1
    }
    return $result
}

write_init
set common ".include $header\n.include $netlist"

# Bias loads: each mirror output a block does not use here sees a diode-connected hv PMOS
proc loads {names} {
    set text {}
    foreach name $names {
        append text "xload_$name ib_$name ib_$name vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1\n"
    }
    return $text
}

# Control lines that print each named vector as "name = value"
proc prints {names} {
    set text {}
    foreach name $names {
        append text "echo \"$name = \$&$name\"\n"
    }
    return $text
}

# Reference: vref at the corner, against its own supply and temperature, and its current
set log [simulate reference "ORASIS model fit: reference
$common
vsw vsw 0 {vreg}
vin vin 0 {vdd}
xbias vin 0 ib_vref ib_ldo ib_uvlo ib_ovp ibias
xref vsw 0 ib_vref vref vref
[loads {ldo uvlo ovp}]
.control
op
let vref_corner = v(vref)
let iq_ref = -i(vsw)
echo \"vref_corner = \$&vref_corner\"
echo \"iq_ref = \$&iq_ref\"
alter vsw dc = [expr {$vreg + 0.1}]
op
let vref_high = v(vref)
echo \"vref_high = \$&vref_high\"
alter vsw dc = $vreg
option temp=[expr {$celsius - 10}]
op
let vref_cold = v(vref)
echo \"vref_cold = \$&vref_cold\"
option temp=[expr {$celsius + 10}]
op
let vref_hot = v(vref)
echo \"vref_hot = \$&vref_hot\"
option temp=0
op
let iq_ref_0 = -i(vsw)
echo \"iq_ref_0 = \$&iq_ref_0\"
option temp=70
op
let iq_ref_70 = -i(vsw)
echo \"iq_ref_70 = \$&iq_ref_70\"
.endc
.end"]
set reference [figures reference $log {vref_corner vref_high vref_cold vref_hot iq_ref iq_ref_0 iq_ref_70}]
set vref0 [dict get $reference vref_corner]

# Regulator block on a reference source: divider ratio, offset, line and load slopes, the input
# current, and the pass device's resistance at 1.6 V and 1 mA, where it can no longer regulate
# The regulator also has an unbiased DC state (its own bias stack without current), so VIN 1.6 and
# 3.3 V are reached by DC sweeps from the regulated point at 2.5 V, and every VOUT at 10 or 200 uA
# must lie within 2% of the one at 2.5 V.
set regulator_block "$common
vref vref 0 $vref0
xbias vin 0 ib_vref ib_ldo ib_uvlo ib_ovp ibias
[loads {vref uvlo ovp}]
xldo vin vout sense 0 vref ib_ldo vin flag ldo
vsense vout sense 0
.nodeset v(vout)=1.2 v(xldo.fb)=0.6 v(xldo.ea_out)=0.43 v(xldo.fold)=0.44"
set log [simulate regulator "ORASIS model fit: regulator
$regulator_block
vin vin 0 {vdd}
iload vout 0 10u
.control
alter vin dc = 2.5
op
let vout_mid = v(vout)
let fb_mid = v(xldo.fb)
let iin_mid = -i(vin)
let idivider = i(vsense)
echo \"vout_mid = \$&vout_mid\"
echo \"fb_mid = \$&fb_mid\"
echo \"iin_mid = \$&iin_mid\"
echo \"idivider = \$&idivider\"
dc vin 2.5 1.6 -0.05
let last = length(v(vout)) - 1
let vout_low = v(vout)\[last\]
let iin_low = -i(vin)\[last\]
echo \"vout_low = \$&vout_low\"
echo \"iin_low = \$&iin_low\"
dc vin 2.5 3.3 0.05
let last = length(v(vout)) - 1
let vout_high = v(vout)\[last\]
let iin_high = -i(vin)\[last\]
echo \"vout_high = \$&vout_high\"
echo \"iin_high = \$&iin_high\"
alter vin dc = 2.5
option temp=0
op
let iin_0 = -i(vin)
let idivider_0 = i(vsense)
echo \"iin_0 = \$&iin_0\"
echo \"idivider_0 = \$&idivider_0\"
option temp=70
op
let iin_70 = -i(vin)
let idivider_70 = i(vsense)
echo \"iin_70 = \$&iin_70\"
echo \"idivider_70 = \$&idivider_70\"
option temp=$celsius
alter iload dc = 200u
op
let vout_loaded = v(vout)
echo \"vout_loaded = \$&vout_loaded\"
alter vin dc = 1.6
alter iload dc = 1m
op
let vout_dropout = v(vout)
echo \"vout_dropout = \$&vout_dropout\"
.endc
.end"]
set regulator_figures [figures regulator $log {vout_mid fb_mid iin_mid idivider vout_low iin_low vout_high iin_high iin_0 idivider_0 iin_70 idivider_70 vout_loaded vout_dropout}]
foreach name {vout_low vout_high vout_loaded} {
    set vout_mid [dict get $regulator_figures vout_mid]
    if {$vout_mid < 1.0 || abs([dict get $regulator_figures $name] - $vout_mid) > 0.02 * $vout_mid} {
        puts "model_fit: the regulator bench left the regulated state (vout_mid $vout_mid, $name [dict get $regulator_figures $name])"
        exit 1
    }
}
set regulator [fit_regulator $regulator_figures $vref0]

# Start-up of the bias on a 1 ms VIN ramp, then of the reference on a step of its supply, and
# the supply at which the reference reaches half its value on a 10 ms ramp of that supply
set log [simulate bias_start "ORASIS model fit: bias and reference start
$common
vsrc src 0 pwl(0 0 1m {vdd} 14m {vdd})
rsrc src vin 10
vsw vsw 0 pwl(0 0 2m 0 2.001m {vreg} 3m {vreg} 3.001m 0 4m 0 14m {vreg})
xbias vin 0 ib_vref ib_ldo ib_uvlo ib_ovp ibias
xref vsw 0 ib_vref vref vref
vmeter ib_ldo ib_meter 0
xload_ldo ib_meter ib_meter vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
[loads {uvlo ovp}]
.tran {14m / 2000} 14m
.control
run
let ibias = abs(i(vmeter))
meas tran ibias_end find ibias at=1.9m
meas tran vref_end find v(vref) at=3m
let bias_half = ibias - 0.5 * ibias_end
let ref_half = v(vref) - 0.5 * vref_end
let ref_ninety = v(vref) - 0.9 * vref_end
meas tran t_bias when bias_half=0 rise=1
meas tran t_ref50 when ref_half=0 rise=1 from=2m to=3m
meas tran t_ref90 when ref_ninety=0 rise=1 from=2m to=3m
meas tran t_head when ref_half=0 rise=1 from=4m
meas tran vin_bias find v(vin) at=t_bias
meas tran vref_head find v(vsw) at=t_head
echo \"vin_bias = \$&vin_bias\"
echo \"t_ref50 = \$&t_ref50\"
echo \"t_ref90 = \$&t_ref90\"
echo \"vref_head = \$&vref_head\"
.endc
.end"]
set start [figures bias_start $log {vin_bias t_ref50 t_ref90}]
set reference [fit_reference [dict merge $reference [figures bias_start $log vref_head]]]

# Bias on a VIN step to the corner's VIN with a 1 us edge: the time it takes to settle within
# 10% for good, through its start-up kick
set log [simulate bias_step "ORASIS model fit: bias on a VIN step
$common
vsrc src 0 pwl(0 0 10u 0 11u {vdd})
rsrc src vin 10
xbias vin 0 ib_vref ib_ldo ib_uvlo ib_ovp ibias
vmeter ib_ldo ib_meter 0
xload_ldo ib_meter ib_meter vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
[loads {vref uvlo ovp}]
.tran {1m / 2000} 1m
.control
run
let ibias = abs(i(vmeter))
meas tran ibias_end find ibias at=1m
let outside = abs(ibias - ibias_end) - 0.1 * ibias_end
meas tran t_settle when outside=0 cross=last
let t_bias_step = t_settle - 10.5e-6
[prints t_bias_step].endc
.end"]
dict set start t_bias_step [dict get [figures bias_step $log t_bias_step] t_bias_step]

# Pass current into a VOUT held at 0.3 V at 1.9 and 1.6 V of VIN: the fully-on pass device that
# charges the output capacitor at start-up, and how it grows with its gate drive
# Both points lie at the bottom of the VIN range, where the cold start leaves the output's floor.
# VIN is swept down from 1.9 V, so every point starts from a running bias; below about 1 V the bias
# string's nodes float and a sweep from there fails every operating-point method at slow.
set log [simulate limit "ORASIS model fit: current limit
$regulator_block
vin vin 0 1.9
vforce vout 0 0.3
.control
op
let charge_top = i(vforce)
[prints charge_top]alter vin dc = 1.6
op
let charge_low = i(vforce)
[prints charge_low]dc vin 1.9 1.0 -5m
let ipass = i(vforce)
meas dc vin_pass when ipass=1m cross=1
[prints vin_pass].endc
.end"]
set start [dict merge $start [figures limit $log {charge_top charge_low vin_pass}]]

# The same pass device on a 1 ms VIN ramp to the corner's VIN: how far its 1 mA lags the ramp
set log [simulate pass_ramp "ORASIS model fit: pass device on a VIN ramp
[string map {{vin flag ldo} {0 flag ldo}} $regulator_block]
vsrc src 0 pwl(0 0 1m {vdd} 3m {vdd})
rsrc src vin 10
cout vout cesr 1u
resr cesr 0 0.1
.tran {3m / 2000} 3m
.control
run
let ipass = -i(vsrc)
meas tran t_pass when ipass=1m rise=1
[prints t_pass].endc
.end"]
dict set start t_pass [expr {[dict get [figures pass_ramp $log t_pass] t_pass] - [dict get $start vin_pass] / $vdd * 1e-3}]

# EA lift at start-up: VIN up with the reference held at zero, where the follower holds VOUT with
# the EA output at its rail, then the reference stepped to its value and VOUT's approach to its end
# The load follows VIN up, since a load on a dead output drives VOUT below ground at the first
# operating point. The EA flag input is low, as during a cold start.
set log [simulate lift "ORASIS model fit: EA lift at start-up
[string map [list "vref vref 0 $vref0" "vref vref 0 pwl(0 0 1m 0 1.01m $vref0)" {vin flag ldo} {0 flag ldo}] $regulator_block]
vsrc src 0 pwl(0 0 0.1m {vdd})
rsrc src vin 10
cout vout cesr 1u
resr cesr 0 0.1
iload vout 0 pwl(0 0 0.5m 0 0.6m 10u)
.tran {6m / 2000} 6m
.control
run
meas tran vfloor find v(vout) at=0.99m
meas tran vout_lifted find v(vout) at=6m
let left = vout_lifted - v(vout)
let quarter = left - 0.25 * (vout_lifted - vfloor)
let twentieth = left - 0.05 * (vout_lifted - vfloor)
meas tran t_quarter when quarter=0 fall=1 from=1m
meas tran t_twentieth when twentieth=0 fall=1 from=1m
[prints {vfloor vout_lifted t_quarter t_twentieth}].endc
.end"]
set start [dict merge $start [figures lift $log {vfloor vout_lifted t_quarter t_twentieth}]]

# Regulation flag on a rising VOUT forced at 2.5 V of VIN, with ea_ok low so that the divider's
# rising tap is selected, as during a cold start
# The ramp follows the regulated VOUT, so that a circuit aiming far off still shows its flag. It is a
# slow transient ramp, not a DC sweep: the flag comparator is regenerative, and a DC sweep through its
# flip fails every operating-point method at slow. At 0.05 V/ms its delay of some tens of us is a few mV.
set vout_mid [dict get $regulator_figures vout_mid]
set sweep_from [format %.4f [expr {0.85 * $vout_mid}]]
set sweep_to [format %.4f [expr {1.02 * $vout_mid}]]
set sweep_time 4e-3
set log [simulate flag "ORASIS model fit: regulation flag
[string map {{vin flag ldo} {0 flag ldo}} $regulator_block]
vin vin 0 2.5
vforce vout 0 pwl(0 $sweep_from $sweep_time $sweep_to)
.tran {$sweep_time / 2000} $sweep_time
.control
run
let above = v(flag) - v(vin) / 2
meas tran t_flag when above=0 rise=1
let vout_flag = $sweep_from + ($sweep_to - $sweep_from) * t_flag / $sweep_time
echo \"vout_flag = \$&vout_flag\"
.endc
.end"]
set flag [fit_flag [dict create vout_flag [dict get [figures flag $log vout_flag] vout_flag] \
    vout_target $vout_mid]]

# Load step from 10 to 200 uA with a 1 us edge at the corner's VIN, 1 uF with 0.1 Ohm
# The step comes at 8 ms: where no DC method finds the regulated point (slow, 1.6 V), ngspice's
# transient operating point leaves VOUT near zero and the regulator starts up first. VOUT must move by
# less than 0.5 mV over the millisecond before the step.
set log [simulate load_step "ORASIS model fit: load step
$regulator_block
vin vin 0 {vdd}
cout vout cesr 1u
resr cesr 0 0.1
iload vout 0 pwl(0 10u 8m 10u 8.001m 200u)
.tran 1.5u 10m
.control
run
let slope = deriv(v(vout))
meas tran t_turn when slope=0 rise=1 from=8.002m to=10m
meas tran vout_before find v(vout) at=7.999m
meas tran vout_earlier find v(vout) at=6.999m
meas tran vout_lowest min v(vout) from=8m to=10m
let t_low = t_turn - 8e-3
let undershoot = vout_before - vout_lowest
let drift = abs(vout_before - vout_earlier)
echo \"t_low = \$&t_low\"
echo \"undershoot = \$&undershoot\"
echo \"drift = \$&drift\"
.endc
.end"]
set step_figures [figures load_step $log {t_low undershoot drift}]
if {[dict get $step_figures drift] >= 0.5e-3} {
    puts "model_fit: VOUT moved by [dict get $step_figures drift] V over the millisecond before the load step"
    exit 1
}
set start [dict merge $start [dict remove $step_figures drift]]
# The EA's full scale stays at twice the largest load of the specification
set startup [dict merge [fit_startup $start 400e-6] [dict create ilimit 400e-6]]

# UVLO: thresholds on a ramp up and down around them
set log [simulate uvlo "ORASIS model fit: UVLO
$common
vsrc src 0 pwl(0 0 2m 1.2 7m 1.7 12m 1.2)
rsrc src vin 10
xbias vin 0 ib_vref ib_ldo ib_uvlo ib_ovp ibias
xref vin 0 ib_vref vref vref
xuvlo vin 0 vin vref ib_uvlo uvlo_ok ovp_tap uvlo
[loads {ldo ovp}]
.tran {12m / 2000} 12m
.control
run
let above = v(uvlo_ok) - v(vin) / 2
meas tran t_rise when above=0 rise=last from=2m to=7m
meas tran t_fall when above=0 fall=1 from=7m to=12m
meas tran uvlo_rise find v(vin) at=t_rise
meas tran uvlo_fall find v(vin) at=t_fall
[prints {uvlo_rise uvlo_fall}].endc
.end"]
set uvlo [fit_uvlo [figures uvlo $log {uvlo_rise uvlo_fall}]]

# UVLO and OVP on their bias at 2.5 V of VIN, against a second bias cell alone on its own source,
# then VIN ramped up through the OVP clamp
# Every mirror output of both bias cells is loaded, so the difference is the two blocks' own current.
set guard_block "$common
vbase base 0 2.5
vsw vsw 0 $vreg
vref vref 0 $vref0
xbias vin 0 ib_vref ib_ldo ib_uvlo ib_ovp ibias
[loads {vref ldo}]
xuvlo vin 0 vsw vref ib_uvlo uvlo_ok ovp_tap uvlo
xovp vin 0 vref ib_ovp uvlo_ok ovp_tap ovp
xbase base 0 base_vref base_ldo base_uvlo base_ovp ibias
xload_base_vref base_vref base_vref base base sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_base_ldo base_ldo base_ldo base base sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_base_uvlo base_uvlo base_uvlo base base sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_base_ovp base_ovp base_ovp base base sg13_hv_pmos w=2u l=4u ng=1 m=1
.nodeset v(uvlo_ok)=2.5"
set log [simulate guard "ORASIS model fit: UVLO and OVP current
$guard_block
vin vin 0 2.5
.control
op
let iin_guard = -i(vin)
let iin_bias = -i(vbase)
let uvlo_state = v(uvlo_ok) / 2.5
[prints {iin_guard iin_bias uvlo_state}].endc
.end"]
set guard [fit_guard [figures guard $log {iin_guard iin_bias uvlo_state}]]

# OVP shunt on the same blocks: VIN ramped slowly from 3.3 to 3.8 V in a transient, not a DC sweep,
# because the clamp's comparator is regenerative and a DC sweep through its flip lands on either side.
# The relaxing clamp can disarm itself once it has fired (uvlo_ok fell 0.3 ms after it fired at slow),
# so its full current is the largest it passes before VIN reaches 3.6 V.
set log [simulate shunt "ORASIS model fit: OVP shunt
$guard_block
vin vin 0 pwl(0 3.3 5m 3.8)
.tran {5m / 2000} 5m
.control
run
let ishunt = -i(vin)
meas tran t_10u when ishunt=10u cross=1
meas tran t_1ma when ishunt=1m cross=1
meas tran ishunt_full max ishunt from=0 to=3m
let vin_10u = 3.3 + 0.5 * t_10u / 5m
let vin_1ma = 3.3 + 0.5 * t_1ma / 5m
[prints {vin_10u vin_1ma ishunt_full}].endc
.end"]
set shunt [fit_shunt [dict merge [figures shunt $log {vin_10u vin_1ma ishunt_full}] [dict create vref0 $vref0]] 1e-3]

# Model parameters from the block figures, and the corner they were taken at
set parameters [dict merge $reference $regulator $startup $uvlo $flag $guard $shunt [dict create vsupply0 $vreg t_ref $celsius vin0 2.5]]
dict for {name value} $parameters {
    puts "model_fit: parameter $name $value"
}

# Compile the model
puts "model_fit: compiling model/orasis.va"
if {[catch {exec openvaf [file join $root model orasis.va] -o [file join $dir orasis.osdi] >& openvaf.log} message]} {
    puts "model_fit: openvaf failed: $message"
    exit 1
}

# Vin sweep at 10 uA after a cold start, the same for the transistors and the model
# As in the cold-start and Vout benches, VIN comes through 10 Ohm and the load is applied after the
# hand-off. With an ideal source and the load from zero time, the cold ramp stopped the step in an
# npn13G2 at slow or fast with the divider drawn long.
set points {}
for {set step 0} {$step <= 17} {incr step} {
    lappend points [expr {1.6 + 0.1 * $step}]
}
set sweep "vsrc src 0 pwl(0 0 1m {vdd} 6.3m {vdd} 7.3m 1.6 7.8m 1.6 11.2m 3.3 11.5m 3.3)
rsrc src vin 10
cout vout cesr 1u
resr cesr 0 0.1
iload vout 0 pwl(0 0 6m 0 6.3m 10u)
.tran {11.5m / 2000} 11.5m"
set readout ".control\nrun\n"
foreach point $points {
    set time [expr {7.8e-3 + ($point - 1.6) / 1.7 * 3.4e-3}]
    set label [string map {. p} [format %.1f $point]]
    append readout "meas tran at_$label find v(vout) at=$time\necho \"at_$label = \$&at_$label\"\n"
}
append readout "meas tran ready_last find v(xdut.ready_n) at=7.8m\necho \"ready_last = \$&ready_last\"\n"

# Time from the start of the ramp to VOUT within 2% of its value before the load, for good
append readout "meas tran vout_started find v(vout) at=6m
let outside = abs(v(vout) - vout_started) - 0.02 * vout_started
meas tran t_regulation when outside=0 cross=last to=6m
echo \"t_regulation = \$&t_regulation\"\n"
set model_readout [string map {"v(xdut.ready_n)" "v(vin)"} $readout]
append readout ".endc\n.end"
append model_readout ".endc\n.end"
set names {}
foreach point $points {
    lappend names at_[string map {. p} [format %.1f $point]]
}

# The model first, so that a stopped transistor run still leaves the fitted model card
set model_line ".model orasis_model orasis"
dict for {name value} $parameters {
    append model_line " $name=$value"
}
set handle [open orasis_model.spice w]
puts $handle "* ORASIS model card fitted by benches/model_fit.tcl at corner $env(SIGNOFF_CORNER) (generated)\n$model_line"
close $handle
set model_readout [string map [list ".control\n" ".control\npre_osdi [file join $dir orasis.osdi]\n"] $model_readout]
set log [simulate model "ORASIS model fit: model over the Vin sweep
.temp $celsius
.param vdd=$vdd
$model_line
nreg vin vout vout 0 orasis_model
$sweep
$model_readout"]
set model [figures model $log [concat $names t_regulation]]

set handle [open [file join $root cells orasis.spice]]
set top [read $handle]
close $handle
set log [simulate transistors "ORASIS model fit: transistors over the Vin sweep
$common
$top
xdut vin vout vout 0 orasis
$sweep
$readout"]
set transistors [figures transistors $log [concat $names ready_last t_regulation]]
if {[dict get $transistors ready_last] > 0.5} {
    puts "model_fit: the transistors had not handed off before the sweep"
    exit 1
}

# Largest difference over the sweep, and the model's own figures
foreach name $names {
    puts [format "model_fit: %s transistors %.5f V, model %.5f V" $name [dict get $transistors $name] [dict get $model $name]]
}
lassign [largest_difference $model $transistors $names] worst where
puts "model_fit: largest difference at $where"
set corner_point at_[string map {. p} [format %.1f $vdd]]
puts [format "vout_err_mv = %.3f" $worst]
puts [format "model_vout_v = %.5f" [dict get $model $corner_point]]
puts [format "model_line_mv = %.3f" [expr {abs([dict get $model at_3p3] - [dict get $model at_1p6]) * 1e3}]]
puts [format "model_uvlo_rise_v = %.4f" [dict get $parameters uvlo_rise]]
puts [format "model_ovp_trip_v = %.4f" [expr {$vref0 / [dict get $parameters tap]}]]
puts [format "model_startup_ms = %.3f" [expr {[dict get $model t_regulation] * 1e3}]]
puts [format "transistors_startup_ms = %.3f" [expr {[dict get $transistors t_regulation] * 1e3}]]
