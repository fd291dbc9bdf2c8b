# gnuplot -e "steps='TABLE'; picture='PNG'" tcl/bench/elmore_histogram.gp
set terminal pngcairo size 800,500 font "sans,10"
set output picture
set datafile separator "\t"
set datafile missing "-"
set key top right
set title "Elmore delay against the ngspice 50% step delay, rising, every sink"
set xlabel "Elmore error (%), 10% bins, the last holding every error of 200% and above"
set ylabel "sinks"
set xrange [0:220]
set xtics 0, 20, 180
set xtics add ("200+" 205)
set style fill solid 0.7 border -1
set boxwidth 4

# columns: case net pin path elmore_ps step_delay_ps error_pct
bin(x) = x >= 200 ? 205 : 10 * floor(x / 10) + 5
plot steps using (bin($7) - 2):(strcol(4) eq "tree" ? 1 : 0) skip 1 smooth frequency with boxes title "tree sinks", \
     steps using (bin($7) + 2):(strcol(4) eq "mesh" ? 1 : 0) skip 1 smooth frequency with boxes title "mesh sinks"
