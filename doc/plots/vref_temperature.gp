set title "Output voltage against temperature, trimmed at 27 C"
set xlabel "Temperature (C)"
set ylabel "vref (mV)"
set xrange [-40:125]
set xtics 20
@key_below
set key width -12

plot for [i = 1:|corners|] sprintf("%s/%s.txt", data, corners[i]) using 1:2 \
    with linespoints pt 7 ps 0.5 lw 1.5 lc rgb colour(corners[i]) title titles[i]
