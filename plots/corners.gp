# Period and event spread of both ranges over the corners, from plots/corners.tcl's table.
# gnuplot -e "table='build/plots/corners.txt'; out='doc/corners.png'" plots/corners.gp
set terminal pngcairo size 900,380 font ",9" noenhanced
set output out
set multiplot layout 1,2 title "Ring period and event spread over the corners (whole signoff run, extracted ring)"
set xrange [-0.5:3.5]
set grid ytics
set key top left
set style fill solid 0.8
set boxwidth 0.35
set title "period"
set ylabel "ns"
set yrange [0:*]
plot table using ($1-0.18):3:xtic(2) with boxes lc rgb "#1f4e79" title "fast", \
     table using ($1+0.18):4 with boxes lc rgb "#7f9fbf" title "slow"
set title "spread of the intervals (limit 10%)"
set ylabel "%"
set yrange [0:12]
plot table using ($1-0.18):5:xtic(2) with boxes lc rgb "#1f4e79" title "fast", \
     table using ($1+0.18):6 with boxes lc rgb "#7f9fbf" title "slow", \
     10 with lines lc rgb "#c00000" dt 2 title "limit"
unset multiplot
