# Ramp source output resistance over the ramp at each corner (gnuplot -e "folder='...'; output='...'")
set terminal pngcairo size 720,400 font "sans,10"
set output output
set termoption noenhanced
set grid
set key bottom left horizontal
set xlabel "ramp (V)"
set ylabel "Rout (GOhm)"
set xrange [0.1:0.55]
set yrange [0:*]
plot for [corner in "tt ss_cold ff_hot"] folder."/rout_".corner.".dat" \
    using 1:2 with linespoints pointsize 0.5 title corner, \
    15 with lines dashtype 2 linecolor "black" title "limit"
