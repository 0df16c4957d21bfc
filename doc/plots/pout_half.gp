# ------------------------------------------------------------------------------
# pout_half.gp   both power modes against input power at typ
# ------------------------------------------------------------------------------

# make plots runs this on the make pout runs at typ in both modes and writes
# the generated doc/pout_half.png. The command line sets full and half (the
# folders that hold pout_sweep.txt) and output.

set terminal pngcairo size 760,620 font "DejaVu Sans,10"
set output output
set datafile columnheaders

# ---------------------------------------------------------------- layout

set multiplot layout 2,1 title "pewter-quad full- and half-power modes at 2.44 GHz, make pout at typ, extracted core" font ",11"
set grid
set xrange [-30:3]
set key left top
set lmargin 10
set rmargin 10

# ---------------------------------------------------------------- Pout and PAE

set ylabel "Pout (dBm)"
set y2label "PAE (%)"
set yrange [-20:20]
set y2range [0:40]
set ytics nomirror
set y2tics
set xlabel ""
set arrow from -30,8 to 3,8 nohead dt 3 lc rgb "#606060"
plot full."/pout_sweep.txt" using 1:2 axes x1y1 with linespoints lw 2 pt 7 ps 0.5 lc rgb "#1f4e9c" title "Pout, full power", \
     half."/pout_sweep.txt" using 1:2 axes x1y1 with linespoints lw 2 pt 7 ps 0.5 lc rgb "#2e8b57" title "Pout, half power", \
     full."/pout_sweep.txt" using 1:4 axes x1y2 with linespoints lw 2 dt 2 pt 6 ps 0.5 lc rgb "#1f4e9c" title "PAE, full power", \
     half."/pout_sweep.txt" using 1:4 axes x1y2 with linespoints lw 2 dt 2 pt 6 ps 0.5 lc rgb "#2e8b57" title "PAE, half power"
unset arrow

# ---------------------------------------------------------------- supply current

unset y2label
unset y2tics
set ytics mirror
set ylabel "supply current (mA)"
set yrange [0:120]
set xlabel "available input power (dBm)"
plot full."/pout_sweep.txt" using 1:5 with linespoints lw 2 pt 7 ps 0.5 lc rgb "#1f4e9c" title "full power", \
     half."/pout_sweep.txt" using 1:5 with linespoints lw 2 pt 7 ps 0.5 lc rgb "#2e8b57" title "half power"

unset multiplot
