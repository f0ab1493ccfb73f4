set title sprintf("Model: output voltage against temperature at every trim code, %s", corner)
set xlabel "Temperature (C)"
set ylabel "vref (mV)"
set xrange [-40:125]
set xtics 20
unset colorbox
set key outside right top vertical font ",7" title "code"

plot for [code = 0:31] sprintf("%s/code%d.txt", data, code) using 1:2 \
    with lines lw 1 lc palette frac code / 31.0 title (code % 5 == 0 || code == 31 ? sprintf("%d", code) : "")
