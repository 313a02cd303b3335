# Route insertion loss
# Call with -e "data='FOLDER'" -e "output='FILE.png'", FOLDER holding truce_route --s21 tables

set terminal pngcairo size 720,440 font "Sans,10"
set output output
set xlabel "Frequency (GHz)"
set ylabel "Insertion loss (dB)"
set xrange [0:6]
set yrange [0:*]
set grid
set key top left
set arrow from 1.5, graph 0 to 1.5, graph 1 nohead dashtype 3 linecolor "gray40"

plot data."/short_s21.txt" using ($1/1e9):(-$2) with lines linewidth 2 linecolor "royalblue" title "short, analytic", \
     data."/short_s21.txt" every 8 using ($1/1e9):(-$3) with points pointtype 6 linecolor "royalblue" title "short, network", \
     data."/long_s21.txt" using ($1/1e9):(-$2) with lines linewidth 2 linecolor "dark-red" title "long, analytic", \
     data."/long_s21.txt" every 8 using ($1/1e9):(-$3) with points pointtype 6 linecolor "dark-red" title "long, network"
