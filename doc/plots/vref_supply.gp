set title sprintf("Output voltage against supply at %s", corner)
set xlabel "Supply vdd (V)"
set ylabel sprintf("vref change from %.2f V (mV)", reference)
set autoscale xfix
set key top left Left reverse

plot for [i = 1:|codes|] sprintf("%s/code%d.txt", data, codes[i]) using 1:2 \
    with linespoints pt 7 ps 0.5 lw 1.5 lc i title titles[i]
