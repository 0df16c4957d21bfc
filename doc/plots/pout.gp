# ------------------------------------------------------------------------------
# pout.gp   Pout, PAE and supply current against input power
# ------------------------------------------------------------------------------

# make plots runs this on the make pout runs at typ and slow and writes the
# generated doc/pout.png. The command line sets typ and slow (the folders
# that hold pout_sweep.txt) and output.

set terminal pngcairo size 760,620 font "DejaVu Sans,10"
set output output
set datafile columnheaders

# ---------------------------------------------------------------- layout

set multiplot layout 2,1 title "pewter-quad input-power sweep at 2.44 GHz, make pout at typ and slow, extracted core" font ",11"
set grid
set xrange [-30:3]
set key left top
set lmargin 10
set rmargin 10

# ---------------------------------------------------------------- Pout and PAE

set ylabel "Pout (dBm)"
set y2label "PAE (%)"
set yrange [-10:20]
set y2range [0:40]
set ytics nomirror
set y2tics
set xlabel ""
plot typ."/pout_sweep.txt"  using 1:2 axes x1y1 with linespoints lw 2 pt 7 ps 0.5 lc rgb "#1f4e9c" title "Pout, typ", \
     slow."/pout_sweep.txt" using 1:2 axes x1y1 with linespoints lw 2 pt 7 ps 0.5 lc rgb "#b03a2e" title "Pout, slow", \
     typ."/pout_sweep.txt"  using 1:4 axes x1y2 with linespoints lw 2 dt 2 pt 6 ps 0.5 lc rgb "#1f4e9c" title "PAE, typ", \
     slow."/pout_sweep.txt" using 1:4 axes x1y2 with linespoints lw 2 dt 2 pt 6 ps 0.5 lc rgb "#b03a2e" title "PAE, slow"

# ---------------------------------------------------------------- supply current

unset y2label
unset y2tics
set ytics mirror
set ylabel "supply current (mA)"
set yrange [0:120]
set xlabel "available input power (dBm)"
plot typ."/pout_sweep.txt"  using 1:5 with linespoints lw 2 pt 7 ps 0.5 lc rgb "#1f4e9c" title "typ", \
     slow."/pout_sweep.txt" using 1:5 with linespoints lw 2 pt 7 ps 0.5 lc rgb "#b03a2e" title "slow"

unset multiplot
