set xlabel "vref deviation from 600 mV (%)"
set ylabel sprintf("Samples in %g %% bins", bin)
stats data."/bins.txt" using (column(|corners| + 1)) nooutput
set yrange [0:1.08 * STATS_max]
set style fill solid 0.7 border lc rgb "#ffffff"
set boxwidth bin
@key_below

# the columns are running totals, so the tallest is drawn first and each corner below covers it
plot for [i = |corners|:1:-1] data."/bins.txt" using 1:(column(i + 1)) \
        with boxes lc rgb colour(corners[i]) notitle, \
    for [i = 1:|corners|] keyentry with boxes lc rgb colour(corners[i]) title corners[i]
