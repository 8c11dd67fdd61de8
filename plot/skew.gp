# ---------------------------------------------------------------------------
# skew.gp
# Pin capacitance against skew, one panel per pin edge
# ---------------------------------------------------------------------------
# gnuplot -e "csv='build/report/KIT/CORNER/skew.csv'; png='build/report/KIT/CORNER/skew.png'" plot/skew.gp

if (!exists("csv") || !exists("png")) {
    print "usage: gnuplot -e \"csv='skew.csv'; png='skew.png'\" plot/skew.gp"
    exit status 2
}

set datafile separator ","

# Pin edges of the file, as PIN/EDGE words
keys = ""
title_of = ""
stats csv using (key = strcol(4)."/".strcol(6), \
                 strstrt(" ".keys, " ".key." ") == 0 ? keys = keys.key." " : 0, \
                 title_of = strcol(3)." at ".strcol(2), 0) skip 1 nooutput
count = words(keys)
if (count == 0) {
    print csv.": no pin edge, or the file cannot be read"
    exit status 1
}

set terminal pngcairo noenhanced size 1200, (400 * ((count + 1) / 2)) font ",10"
set output png
set multiplot layout ((count + 1) / 2), 2 title title_of

set xlabel "skew of the side input (driver transitions of the pin)"
set ylabel "capacitance (fF)"
set grid
set key bottom right

# Columns: skew_transitions 10, c_delay_ff 12, c_slew_ff 13, single_c_delay_ff 14, shipped_ff 20
this(k) = strcol(4)."/".strcol(6) eq word(keys, k)
do for [k = 1:count] {
    set title word(keys, k)
    plot csv using (this(k) ? column(10) : NaN):12 skip 1 with linespoints pt 7 title "C_delay", \
         csv using (this(k) ? column(10) : NaN):13 skip 1 with linespoints pt 5 title "C_slew", \
         csv using (this(k) ? column(10) : NaN):14 skip 1 with lines dt 2 title "C_delay, side held", \
         csv using (this(k) ? column(10) : NaN):20 skip 1 with lines dt 3 title "shipped"
}
unset multiplot
