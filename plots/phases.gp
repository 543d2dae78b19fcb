# The 13 ring phases of both ranges after reset release (tt), from the ring bench's wrdata files.
# gnuplot -e "fast='.../ring_fast.dat'; slow='.../ring_slow.dat'; out='doc/phases.png'" plots/phases.gp
set terminal pngcairo size 820,520 font ",9" noenhanced
set output out
set multiplot layout 1,2 title "Ring phases P0..P12 after reset release (ring bench, tt, extracted ring)"
set xrange [4:16]
set yrange [-1:40]
set xlabel "time (ns)"
set ytics ("RST" -0.6, "P0" 0.9, "P2" 6.9, "P4" 12.9, "P6" 18.9, "P8" 24.9, "P10" 30.9, "P12" 36.9)
set grid xtics
unset key
do for [r in "fast slow"] {
  f = (r eq "fast") ? fast : slow
  set title (r eq "fast") ? "fast range (RANGE = 1, 6 tokens)" : "slow range (RANGE = 0, 4 tokens)"
  plot for [i=0:12] f every 5 using ($1*1e9):(column(5+i) + 3*i) with lines lw 1 lc rgb "#1f4e79", \
       f every 5 using ($1*1e9):($3*0.5 - 1) with lines lw 1 lc rgb "#c00000"
}
unset multiplot
