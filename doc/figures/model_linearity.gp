# Model's DNL and INL over every code at each corner (gnuplot -e "folder='...'; output='...'")
set terminal pngcairo size 720,520 font "sans,10"
set output output
set datafile missing "-"
set multiplot layout 2,1
set grid
set xrange [0:1023]
set key top right horizontal

set ylabel "DNL (LSB)"
plot for [corner in "tt ss_cold ff_hot"] folder."/linearity_".corner.".txt" \
    using 1:3 with lines title corner

set xlabel "code"
set ylabel "INL (LSB)"
plot for [corner in "tt ss_cold ff_hot"] folder."/linearity_".corner.".txt" \
    using 1:4 with lines title corner
unset multiplot
