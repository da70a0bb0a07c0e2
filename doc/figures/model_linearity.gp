# Model's DNL and INL at each corner, from code 3 up (gnuplot -e "folder='...'; output='...'")
set terminal pngcairo size 720,520 font "sans,10"
set output output
set termoption noenhanced
set datafile missing "-"
set multiplot layout 2,1
set grid
# The codes at the release level are cut short by the comparator's delay and stand in the
# table, so the plot starts above them and can show the ramp's own bow.
set xrange [3:1023]
set key top right horizontal

set ylabel "DNL (LSB)"
set yrange [-0.01:0.01]
plot for [corner in "tt ss_cold ff_hot"] folder."/linearity_".corner.".txt" \
    using 1:3 with dots title corner

set xlabel "code"
set ylabel "INL (LSB)"
plot for [corner in "tt ss_cold ff_hot"] folder."/linearity_".corner.".txt" \
    using 1:4 with lines title corner
unset multiplot
