set multiplot title sprintf("Trim transfer at %s", corner)
set lmargin 10
set rmargin 3
set xrange [-0.5:last_code + 0.5]
set xtics 2
set arrow 1 from default_code, graph 0 to default_code, graph 1 nohead dt 2 lc rgb "#808080"

# output at every code
set origin 0, 0.44
set size 1, 0.51
set bmargin 0
set autoscale yfix
set offsets 0, 0, graph 0.06, graph 0.06
set format x ""
set ylabel "vref (mV)"
set key top left Left reverse
set label 1 sprintf("default code %d", default_code) at default_code, graph 0.92 offset 0.6, 0 font ",8"
plot data."/output.txt" using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb "#000000" title "vref", \
    target with lines dt 3 lc rgb "#d62728" title sprintf("%.0f mV", target)

# step from the code below
unset label 1
set origin 0, 0.1
set size 1, 0.31
set tmargin 0
set offsets 0, 0, 0, 0
set bmargin 3
set format x "%g"
set xlabel "Trim code"
set ylabel "Step (%)"
stats data."/steps.txt" using 2 nooutput
set yrange [STATS_min < 0 ? 1.4 * STATS_min : 0:STATS_max > 0 ? 1.4 * STATS_max : 0]
set ytics 0.2
set style fill solid 0.5 noborder
set boxwidth 0.6
set key top left Left reverse
plot data."/steps.txt" using 1:2 with boxes lc rgb "#1f5fbf" title sprintf("largest %.3f %%", largest)

unset multiplot
