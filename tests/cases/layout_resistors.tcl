# test layouts for scripts/gds_post.py, written to build/layout/tests
set out build/layout/tests
file mkdir $out

# rppd units of w 2 um and l 7.4 um, without guard rings, at these x offsets (um)
proc draw {name offsets} {
    global out
    load $name -silent
    set index 0
    foreach x $offsets {
        box ${x}um 0 ${x}um 0
        magic::gencell sg13g2::rppd r$index w 2 l 7.4 nx 1 bar 0 guard 0
        incr index
    }
    select top cell
    gds write $out/$name.gds
}

draw one {0}
draw near {0 2.4}
draw apart {0 5}

# two units with a metal4 line over the first body alone
draw lined {0 2.4}
load lined
box 0.5um 2um 1.5um 3um
paint metal4
select top cell
gds write $out/lined.gds

load none -silent
box 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos m0 w 1 l 1 nf 1 guard 1
select top cell
gds write $out/none.gds

quit -noprompt
