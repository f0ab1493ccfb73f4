set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set output output
set encoding utf8

set label 91 label at screen 0.99, 0.02 right font ",7" textcolor rgb "#606060"
set label 92 generator at screen 0.01, 0.02 left font ",7" textcolor rgb "#606060"

set grid lc rgb "#e0e0e0"
set key box lc rgb "#c0c0c0" opaque samplen 1.5 font ",8"

# for figures that the curves fill: the key goes under the axis label
key_below = 'set bmargin 7; set key at screen 0.5, 0.13 center top horizontal Left reverse nobox'

# one colour for each corner in every figure
colour(corner) = corner eq "tt" ? 0x000000 : \
    corner eq "slow_cold" ? 0x1f5fbf : \
    corner eq "fast_hot" ? 0xd62728 : \
    corner eq "slow_hot_fastres" ? 0x2ca02c : \
    corner eq "fast_hot_lowsupply_slowres" ? 0xff7f0e : 0x7f7f7f
