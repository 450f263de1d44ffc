# ORASIS datasheet plots

# Pictures are drawn into build/plots and copied into doc/ by make once every one is drawn.
data = "build/plots/"
set terminal pngcairo size 640,400 font ",9" noenhanced linewidth 1

# Read a data file's rows and header fields
rows(file) = int(system(sprintf("test -r '%s' && awk '!/^#/ && NF {n++} END {print n+0}' '%s' || echo 0", file, file)))
field(file, key) = system(sprintf("sed -n 's/^# %s: //p' '%s'", key, file))
picture(name) = data."plot_".name.".png"

# Start a plot: defaults back, and stop unless each of its data files is there with enough rows
# A missing file is only a warning to plot, so without this check a picture would lack its curve.
least = 20
start = 'reset; set grid; do for [name in files] { if (rows(data.name.".dat") < least) { exit error "plots: no data in ".data.name.".dat" } }'

# Cold start with the hand-off
files = "coldstart_tt"
@start
file = data."coldstart_tt.dat"
set output picture("coldstart")
set multiplot title sprintf("Cold start at %s, benches/coldstart.sp, extracted core", field(file, "corner"))
set lmargin at screen 0.1
set rmargin at screen 0.96
set tmargin at screen 0.91
set bmargin at screen 0.4
set xrange [0:6]
set format x ""
set ylabel "Voltage (V)"
set yrange [-0.1:2.7]
set key bottom right
plot file using ($1 * 1e3):2 with lines title "VIN", \
     file using ($1 * 1e3):3 with lines title "VOUT", \
     file using ($1 * 1e3):4 with lines dashtype 2 linewidth 2 title "vsw (reference supply)"
set tmargin at screen 0.36
set bmargin at screen 0.12
set format x "%g"
set xlabel "Time (ms)"
set ylabel "ready_n (V)"
set ytics 1
unset key
plot file using ($1 * 1e3):5 with lines linecolor 4
unset multiplot
unset output

# Vout over VIN at 10 uA, three corners
files = "vout_tt vout_slow vout_fast"
@start
set output picture("vout_vin")
set title "VOUT over VIN at 10 uA, swept at 0.05 V/ms, benches/vout.sp, extracted core"
set xlabel "VIN (V)"
set ylabel "VOUT (V)"
set xrange [1.6:3.3]
set format y "%.3f"
set key bottom right
plot for [name in files] data.name.".dat" using 2:3 with lines title field(data.name.".dat", "curve")
unset output

# Load step and back
files = "load_step_tt"
@start
file = data."load_step_tt.dat"
set output picture("load_step")
set title sprintf("Load step 1 to 200 uA and back at %s, benches/load_step.sp, extracted core", field(file, "corner"))
set xlabel "Time (ms)"
set ylabel "VOUT (V)"
set y2label "Current (uA)"
set xrange [0:8.3]
set format y "%.3f"
set ytics nomirror
set y2tics
set y2range [-50:450]
set key center right
plot file using ($1 * 1e3):2 axes x1y1 with lines title "VOUT", \
     file using ($1 * 1e3):($3 * 1e6) axes x1y2 with lines title "load current", \
     file using ($1 * 1e3):($4 * 1e6) axes x1y2 with lines title "regulator output current"
unset output

# Loop gain at the pass gate, two loads
files = "loop_tt_10u loop_tt_200u"
@start
set output picture("loop")
set title sprintf("Loop gain at the pass gate at %s, ESR 0.1 Ohm, benches/loop.sp, extracted core", field(data."loop_tt_10u.dat", "corner"))
set logscale x
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set ylabel "Gain (dB)"
set y2label "Phase (deg)"
set yrange [-150:120]
set y2range [-270:0]
set ytics 30 nomirror
set y2tics 30
set key bottom left
plot for [name in files] data.name.".dat" using 1:2 axes x1y1 with lines title "gain, ".field(data.name.".dat", "curve"), \
     for [name in files] data.name.".dat" using 1:3 axes x1y2 with lines dashtype 2 title "phase, ".field(data.name.".dat", "curve")
unset output

# Efficiency against load from the model at tt, three supplies
# The model's records hold one row a point, so a picture needs fewer rows than a waveform.
files = "efficiency"
least = 72
@start
file = data."efficiency.dat"
set output picture("efficiency")
set title "Efficiency against load at tt (27 C), Verilog-A model, make efficiency"
set logscale x
set format x "%.0s%c"
set xlabel "Load current (A)"
set ylabel "Efficiency (%)"
set yrange [0:80]
set key bottom right
plot for [supply in "1.6 2.5 3.3"] file using (strcol(1) eq "tt" && strcol(2) eq supply ? $3 : NaN):4 with linespoints title "VIN ".supply." V"
unset output

# Slow-ramp start-up from the model, three corners
files = "slow_ramp"
least = 18
@start
file = data."slow_ramp.dat"
set output picture("slow_ramp")
set title "Time to regulation against VIN ramp time, Verilog-A model, make slow_ramp"
set logscale xy
set format x "%.0s%c"
set format y "%.0s%c"
set xlabel "Ramp time from 0 V to the corner's VIN (s)"
set ylabel "Time to regulation (s)"
set key top left
plot for [corner in "tt slow fast"] file using (strcol(1) eq corner ? $2 : NaN):3 with linespoints title corner
unset output
