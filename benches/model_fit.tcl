# ORASIS model fit

set root [pwd]
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)
set vreg $env(SIGNOFF_VREG)
set celsius $env(SIGNOFF_TEMP)
set pdk [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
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
    if {[regexp -line {^(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted).*$} $log line]} {
        puts "model_fit: $name: $line"
        exit 1
    }
    return $log
}

# Read the named figures that a deck printed as "name = value"
proc figures {name log names} {
    set result [dict create]
    foreach figure $names {
        if {![regexp -line "^$figure = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            puts "model_fit: $name printed no number for $figure"
            exit 1
        }
        dict set result $figure $value
    }
    return $result
}

write_init
set common ".include $header\n.include $netlist"

# Reference: vref at the corner, against temperature and against its own supply
set log [simulate reference "ORASIS model fit: reference
$common
vsw vsw 0 {vreg}
vin vin 0 {vdd}
xbias vin 0 ib_vref ib_ldo ib_uvlo ib_ovp ibias
xref vsw 0 ib_vref vref vref
xload_ldo ib_ldo ib_ldo vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_uvlo ib_uvlo ib_uvlo vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ovp ib_ovp ib_ovp vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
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
.endc
.end"]
set reference [figures reference $log {vref_corner vref_high vref_cold vref_hot iq_ref}]
set vref0 [dict get $reference vref_corner]
dict set reference vref_supply [expr {([dict get $reference vref_high] - $vref0) / 0.1}]
dict set reference vref_tc [expr {([dict get $reference vref_hot] - [dict get $reference vref_cold]) / 20.0}]

# Regulator block on a reference source: divider ratio, offset, line and load slopes, and the
# pass device's resistance at 1.6 V and 1 mA, where it can no longer regulate
set log [simulate regulator "ORASIS model fit: regulator
$common
vin vin 0 {vdd}
vref vref 0 $vref0
xbias vin 0 ib_vref ib_ldo ib_uvlo ib_ovp ibias
xload_vref ib_vref ib_vref vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_uvlo ib_uvlo ib_uvlo vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ovp ib_ovp ib_ovp vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xldo vin vout sense 0 vref ib_ldo vin flag ldo
vsense vout sense 0
iload vout 0 10u
.nodeset v(vout)=1.2 v(xldo.fb)=0.6 v(xldo.ea_out)=0.43 v(xldo.fold)=0.44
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
alter vin dc = 1.6
op
let vout_low = v(vout)
echo \"vout_low = \$&vout_low\"
alter vin dc = 3.3
op
let vout_high = v(vout)
echo \"vout_high = \$&vout_high\"
alter vin dc = 2.5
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
set regulator [figures regulator $log {vout_mid fb_mid iin_mid idivider vout_low vout_high vout_loaded vout_dropout}]
set vout_mid [dict get $regulator vout_mid]
dict set regulator ratio [expr {[dict get $regulator fb_mid] / $vout_mid}]
dict set regulator line [expr {([dict get $regulator vout_high] - [dict get $regulator vout_low]) / 1.7}]
dict set regulator rout [expr {($vout_mid - [dict get $regulator vout_loaded]) / 190e-6}]
dict set regulator rdrop [expr {(1.6 - [dict get $regulator vout_dropout]) / 1e-3}]
dict set regulator rdivider [expr {$vout_mid / [dict get $regulator idivider]}]
dict set regulator iq_vin [expr {[dict get $regulator iin_mid] - 10e-6 - [dict get $regulator idivider]}]

# UVLO: thresholds on a ramp up and down around them
set log [simulate uvlo "ORASIS model fit: UVLO
$common
vsrc src 0 pwl(0 0 2m 1.2 7m 1.7 12m 1.2)
rsrc src vin 10
xbias vin 0 ib_vref ib_ldo ib_uvlo ib_ovp ibias
xref vin 0 ib_vref vref vref
xuvlo vin 0 vin vref ib_uvlo uvlo_ok ovp_tap uvlo
xload_ldo ib_ldo ib_ldo vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ovp ib_ovp ib_ovp vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
.tran 10u 12m
.control
run
let above = v(uvlo_ok) - v(vin) / 2
meas tran t_rise when above=0 rise=last from=2m to=7m
meas tran t_fall when above=0 fall=1 from=7m to=12m
meas tran uvlo_rise find v(vin) at=t_rise
meas tran uvlo_fall find v(vin) at=t_fall
meas tran tap_share find v(ovp_tap) at=6m
meas tran tap_vin find v(vin) at=6m
let tap = tap_share / tap_vin
echo \"uvlo_rise = \$&uvlo_rise\"
echo \"uvlo_fall = \$&uvlo_fall\"
echo \"tap = \$&tap\"
.endc
.end"]
set uvlo [figures uvlo $log {uvlo_rise uvlo_fall tap}]

# Model parameters from the block figures
set ratio [dict get $regulator ratio]
set rout [dict get $regulator rout]
set parameters [dict create \
    vref0 $vref0 vref_tc [dict get $reference vref_tc] vref_supply [dict get $reference vref_supply] \
    vsupply0 $vreg t_ref $celsius iq_ref [dict get $reference iq_ref] \
    ratio $ratio line [dict get $regulator line] vin0 2.5 rout $rout \
    vos [expr {([dict get $regulator vout_mid] + $rout * 10e-6) * $ratio - $vref0}] \
    rdrop [dict get $regulator rdrop] iq_vin [dict get $regulator iq_vin] rdivider [dict get $regulator rdivider] \
    uvlo_rise [dict get $uvlo uvlo_rise] uvlo_fall [dict get $uvlo uvlo_fall] tap [dict get $uvlo tap]]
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
set points {}
for {set step 0} {$step <= 17} {incr step} {
    lappend points [expr {1.6 + 0.1 * $step}]
}
set sweep "vsrc vin 0 pwl(0 0 1m {vdd} 6.3m {vdd} 7.3m 1.6 7.8m 1.6 11.2m 3.3 11.5m 3.3)
cout vout cesr 1u
resr cesr 0 0.1
iload vout 0 10u
.tran 10u 11.5m"
set readout ".control\nrun\n"
foreach point $points {
    set time [expr {7.8e-3 + ($point - 1.6) / 1.7 * 3.4e-3}]
    set label [string map {. p} [format %.1f $point]]
    append readout "meas tran at_$label find v(vout) at=$time\necho \"at_$label = \$&at_$label\"\n"
}
append readout "meas tran ready_last find v(xdut.ready_n) at=7.8m\necho \"ready_last = \$&ready_last\"\n"
set model_readout [string map {"v(xdut.ready_n)" "v(vin)"} $readout]
append readout ".endc\n.end"
append model_readout ".endc\n.end"
set names {}
foreach point $points {
    lappend names at_[string map {. p} [format %.1f $point]]
}

set handle [open [file join $root cells orasis.spice]]
set top [read $handle]
close $handle
set log [simulate transistors "ORASIS model fit: transistors over the Vin sweep
$common
$top
xdut vin vout vout 0 orasis
$sweep
$readout"]
set transistors [figures transistors $log [concat $names ready_last]]
if {[dict get $transistors ready_last] > 0.5} {
    puts "model_fit: the transistors had not handed off before the sweep"
    exit 1
}

set model_line ".model orasis_model orasis"
dict for {name value} $parameters {
    append model_line " $name=$value"
}
set model_readout [string map [list ".control\n" ".control\npre_osdi [file join $dir orasis.osdi]\n"] $model_readout]
set log [simulate model "ORASIS model fit: model over the Vin sweep
.temp $celsius
.param vdd=$vdd
$model_line
nreg vin vout vout 0 orasis_model
$sweep
$model_readout"]
set model [figures model $log $names]

# Largest difference over the sweep, and the model's own figures
set worst 0.0
foreach name $names {
    set difference [expr {abs([dict get $model $name] - [dict get $transistors $name]) * 1e3}]
    puts [format "model_fit: %s transistors %.5f V, model %.5f V" $name [dict get $transistors $name] [dict get $model $name]]
    if {$difference > $worst} {
        set worst $difference
    }
}
set corner_point at_[string map {. p} [format %.1f $vdd]]
puts [format "vout_err_mv = %.3f" $worst]
puts [format "model_vout_v = %.5f" [dict get $model $corner_point]]
puts [format "model_line_mv = %.3f" [expr {abs([dict get $model at_3p3] - [dict get $model at_1p6]) * 1e3}]]
puts [format "model_uvlo_rise_v = %.4f" [dict get $parameters uvlo_rise]]
puts [format "model_ovp_trip_v = %.4f" [expr {$vref0 / [dict get $parameters tap]}]]
