set title sprintf("Start-up at code %d, supply ramped up from 0 V", code)
set xlabel "Time (us)"
set ylabel "vref (mV)"
set autoscale xfix
@key_below

plot for [i = 1:|names|] sprintf("%s/%s.txt", data, names[i]) using 1:2 \
    with lines lw 1.5 lc rgb colour(corners[i]) title titles[i]
