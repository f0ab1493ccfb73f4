set title "Model: output voltage against supply at 27 C, trimmed code of each corner"
set xlabel "Supply vdd (V)"
set ylabel "vref (mV)"
set autoscale xfix
@key_below
set key width -10

plot for [i = 1:|corners|] sprintf("%s/%s.txt", data, corners[i]) using 1:2 \
    with linespoints pt 7 ps 0.5 lw 1.5 lc rgb colour(corners[i]) title titles[i]
