# ---------------------------------------------------------------------------
# ring.gp
# Ring periods of every way per ring and corner
# ---------------------------------------------------------------------------
# gnuplot -e "csv='build/report/ring.csv'; png='build/report/ring.png'" plot/ring.gp

if (!exists("csv") || !exists("png")) {
    print "usage: gnuplot -e \"csv='ring.csv'; png='ring.png'\" plot/ring.gp"
    exit status 2
}

set datafile separator ","
set datafile missing ""

stats csv using 7 skip 1 nooutput
if (STATS_records == 0) {
    print csv.": no ring, or the file cannot be read"
    exit status 1
}
count = STATS_records

set terminal pngcairo noenhanced size (300 + 90 * count), 600 font ",10"
set output png
set title "Ring periods by way"
set ylabel "period (ps)"
set grid ytics
set key below horizontal
set xtics rotate by -45
set xrange [-0.6:count - 0.4]
set offsets 0, 0, graph 0.05, graph 0.05

# Columns: kit 1, ring 2, corner 4, way1_ps 7, way2_ps 8, way3_ps 9,
# way4_ps 10, schematic_ps 18, discrete_ps 19, measured_ps 23
label(dummy) = strcol(1)." ".strcol(2)." ".strcol(4)
plot csv using ($0 - 0.24):7:xtic(label(0)) skip 1 with points pt 7 ps 1.5 title "way 1, ngspice", \
     csv using ($0 - 0.12):8 skip 1 with points pt 5 ps 1.3 title "way 2, shipped Liberty", \
     csv using ($0):9 skip 1 with points pt 9 ps 1.5 title "way 3, TACT capacitances", \
     csv using ($0 + 0.12):10 skip 1 with points pt 11 ps 1.5 title "way 4, TACT timing library", \
     csv using ($0 + 0.24):18 skip 1 with points pt 4 ps 1.2 title "way 1, schematic netlist", \
     csv using ($0 + 0.24):19 skip 1 with points pt 6 ps 1.2 title "way 1, discrete-bin models", \
     csv using ($0):23 skip 1 with points pt 3 ps 1.5 title "measured file"
