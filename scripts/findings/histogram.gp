# Error histogram of one library and corner
# usage: gnuplot -c histogram.gp DATA OUTPUT [TITLE]

if (ARGC < 2) {
    print "histogram.gp: expected a data file and an output path"
    exit status 2
}

# read bins (lower upper count)
stats ARG1 using 3 nooutput
if (!exists("STATS_records") || STATS_records < 1) {
    print sprintf("histogram.gp: %s holds no bins", ARG1)
    exit status 1
}

set terminal svg size 640,400 dynamic font "sans,12" background rgb "white"
set output ARG2
if (ARGC >= 3) set title ARG3 noenhanced

set xlabel "error against the kit (%)"
set ylabel "pins and edges"
set yrange [0:*]
set ytics 1
if (STATS_max > 10) set ytics autofreq
set grid ytics
set style fill solid 0.6 border lc rgb "black"
set key off

# mark zero error
set arrow from 0, graph 0 to 0, graph 1 nohead front dashtype 2 lc rgb "gray40"

plot ARG1 using (($1 + $2) / 2):3:($2 - $1) with boxes lc rgb "#4a7ab5"
