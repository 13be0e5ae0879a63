# Phase spacing error over the 200-seed run: histogram at the phase outputs and at the ring nodes
# make phases-plot sets outputs, nodes (the run's seed tables) and png.
set terminal pngcairo size 720,400 font ",10"
set output png
set title "Spacing error at ss, 4.0 GHz: 200 seeds x 10 spacings (make phases-200)"
set xlabel "spacing minus a tenth of the period (ps)"
set ylabel "spacings per 0.1 ps"
set xrange [-4.5:4.5]
set yrange [0:*]
set grid
set key top left
set style fill transparent solid 0.5 noborder
set arrow from -4, graph 0 to -4, graph 1 nohead dt 2 lc rgb "black"
set arrow from 4, graph 0 to 4, graph 1 nohead dt 2 lc rgb "black"
set label "limit" at 3.7, graph 0.92 right
errors(file) = sprintf("< awk -F, 'NR > 1 { for (k = 3; k <= 12; k++) print $k - $2 / 10 }' %s", file)
bin(x) = 0.1 * floor(x / 0.1) + 0.05
plot errors(outputs) using (bin($1)):(1.0) smooth frequency with boxes lc rgb "#1f77b4" title "ph0..ph9, buffer outputs", \
     errors(nodes) using (bin($1)):(1.0) smooth frequency with boxes lc rgb "#d62728" title "n0..n9, ring nodes"
