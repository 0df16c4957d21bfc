# ------------------------------------------------------------------------------
# wake.gp   wake-up envelope and enables against time
# ------------------------------------------------------------------------------

# make plots runs this on the make wake run at typ and writes the generated
# doc/wake.png. The command line sets folder (the one that holds
# wake_envelope.txt), corner, vdd and output.

set terminal pngcairo size 760,620 font "DejaVu Sans,10"
set output output

# ---------------------------------------------------------------- layout

set multiplot layout 2,1 title "pewter-quad wake-up at full drive, make wake at ".corner.", extracted core, pq\\_seq in d\\_cosim" font ",11"
set grid
set xrange [0:400]
set lmargin 12
set rmargin 4

# ---------------------------------------------------------------- envelope

set ylabel "RFOUT envelope (V peak)"
set yrange [0:*]
set xlabel ""
set key right bottom
plot folder."/wake_envelope.txt" using 1:2 with lines lw 2 lc rgb "#1f4e9c" title "fundamental, one value a carrier cycle"

# ---------------------------------------------------------------- enables

# Each line is drawn at its own offset, in units of vdd.
set ylabel ""
set yrange [-0.3:7.7]
set ytics ("EN" 0.5, "bias\\_en" 2.0, "drv\\_en" 3.5, "pa\\_en" 5.0, "READY" 6.5)
set xlabel "time (ns)"
set key off
plot for [n = 0:4] folder."/wake_envelope.txt" using 1:(1.5 * n + column(3 + n) / vdd) \
    with lines lw 2 lc rgb word("#000000 #1f4e9c #b03a2e #2e8b57 #c08000", n + 1)

unset multiplot
