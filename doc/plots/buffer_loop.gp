set multiplot title "Output buffer loop gain, unity gain into 10 pF"
set lmargin 10
set rmargin 3
set logscale x
set format x ""
set autoscale xfix
set mxtics 10
set autoscale yfix
set offsets 0, 0, graph 0.08, graph 0.08

# gain
set origin 0, 0.54
set size 1, 0.41
set bmargin 0
set ylabel "Gain (dB)"
set ytics 40
set key top right Left reverse title "phase margin, crossover"
set arrow 1 from graph 0, first 0 to graph 1, first 0 nohead lc rgb "#808080"
plot for [i = 1:|corners|] sprintf("%s/%s.txt", data, corners[i]) using 1:2 \
    with lines lw 1.5 lc rgb colour(corners[i]) title titles[i]

# phase
unset arrow 1
set origin 0, 0.1
set size 1, 0.4
set tmargin 0
set bmargin 3
set format x "%.0s%c"
unset key
set xlabel "Frequency (Hz)"
set ylabel "Phase (deg)"
set ytics 90
set arrow 2 from graph 0, first -180 to graph 1, first -180 nohead lc rgb "#808080"
plot for [i = 1:|corners|] sprintf("%s/%s.txt", data, corners[i]) using 1:3 \
    with lines lw 1.5 lc rgb colour(corners[i]) notitle

unset multiplot
