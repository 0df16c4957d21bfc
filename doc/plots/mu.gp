# ------------------------------------------------------------------------------
# mu.gp   mu of each stage against frequency, one corner
# ------------------------------------------------------------------------------

# make plots runs this on the make mu run at the fast corner and writes the
# generated doc/mu_fast.png. The command line sets folder (the one that
# holds mu_curve_deg.txt and mu_curve_nodeg.txt), corner and output.

set terminal pngcairo size 840,640 font "DejaVu Sans,9"
set output output

# ---------------------------------------------------------------- layout

set multiplot layout 2,2 title "pewter-quad Edwards mu of each stage in place, make mu at ".corner.", extracted core" font ",11"
set logscale x
set xrange [0.5:30.3]
set xtics (0.5, 1, 2, 5, 10, 20, 30)
set yrange [0.7:1.6]
set grid
set key top left font ",8" maxrows 3
set arrow 1 from 10, graph 0 to 10, graph 1 nohead dt 3 lc rgb "#606060"
set arrow 2 from graph 0, first 1.05 to graph 1, first 1.05 nohead dt 2 lc rgb "#606060"

stage(n)  = word("driver UA1 UA2 UA3 UA4", n)
colour(n) = word("#000000 #1f4e9c #b03a2e #2e8b57 #c08000", n)

# ---------------------------------------------------------------- panels

do for [mode = 1:2] {
    do for [sources in "deg nodeg"] {
        set title (mode == 1 ? "differential mode" : "common mode").", ". \
            (sources eq "deg" ? "sources on their coils" : "sources tied to VSS")
        set xlabel (mode == 2 ? "frequency (GHz)" : "")
        set ylabel (sources eq "deg" ? "mu" : "")
        plot for [n = 1:5] folder."/mu_curve_".sources.".txt" using 1:(column(2 * n + mode - 1)) \
            with lines lw 1.5 lc rgb colour(n) title stage(n)
    }
}

unset multiplot
