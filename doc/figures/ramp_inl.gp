# Ramp INL over the input range at each corner (gnuplot -e "folder='...'; output='...'")
set terminal pngcairo size 720,400 font "sans,10"
set output output
set termoption noenhanced
set grid
set key top right horizontal
set xlabel "ramp (V)"
set ylabel "INL against the end-point line (LSB)"
set xrange [0.1:0.5]
plot for [corner in "tt ss_cold ff_hot"] folder."/ramp_inl_".corner.".dat" \
    using 1:2 with lines title corner
