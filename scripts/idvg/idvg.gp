# Id-Vg curves of one device and corner, fresh and aged
# usage: gnuplot -c idvg.gp DATA OUTPUT TITLE TARGET_CURRENT HALF_VDS LINEAR_VDS

if (ARGC < 6) {
    print "idvg.gp: expected a data file, an output path, a title, the threshold current and both drain biases"
    exit status 2
}

# read the curves (|Vgs| then four |Id| columns)
stats ARG1 using 1 nooutput
if (!exists("STATS_records") || STATS_records < 2) {
    print sprintf("idvg.gp: %s holds no curve", ARG1)
    exit status 1
}

set terminal svg size 640,440 dynamic font "sans,12" background rgb "white"
set output ARG2
set title ARG3 noenhanced

set xlabel "|Vgs| (V)"
set ylabel "|Id| (A)"
set logscale y
set format y "10^{%L}"
set yrange [1e-12:*]
set grid xtics ytics
set key bottom right

# mark the threshold current
target = ARG4 + 0
set arrow from graph 0, first target to graph 1, first target nohead dashtype 2 lc rgb "gray40"

plot ARG1 every 4 using 1:($2 > 0 ? $2 : NaN) with lines lw 2 lc rgb "#4a7ab5" title sprintf("fresh, |Vds| = %s V", ARG5), \
     ARG1 every 4 using 1:($3 > 0 ? $3 : NaN) with lines lw 2 dt 2 lc rgb "#4a7ab5" title "aged", \
     ARG1 every 4 using 1:($4 > 0 ? $4 : NaN) with lines lw 2 lc rgb "#c0504d" title sprintf("fresh, |Vds| = %s V", ARG6), \
     ARG1 every 4 using 1:($5 > 0 ? $5 : NaN) with lines lw 2 dt 2 lc rgb "#c0504d" title "aged"
