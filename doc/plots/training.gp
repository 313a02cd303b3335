# Training trace plot
# Call with -e "dir='RUN'; output='doc/training_ss.png'"
if (!exists("dir")) dir = '.'
if (!exists("output")) output = 'training.png'
if (!exists("title")) title = 'Training on the link model, ss (estimate, 2 mV and 2 ps rms)'

set terminal pngcairo size 900,600 font ',11'
set output output
set datafile separator ','
set title title
set xlabel 'training step'
set ylabel 'eye height at 1e-12 (mV)'
set grid
set key top left
set xtics 1
set yrange [0:*]

plot dir.'/training_long.csv' using 1:2 skip 1 with linespoints lw 2 pt 7 lc rgb '#1f5fa0' title 'long route', \
     dir.'/training_short.csv' using 1:2 skip 1 with linespoints lw 2 pt 5 lc rgb 'dark-red' title 'short route, short-route mode', \
     25 with lines dt 2 lc rgb 'black' title 'limit 25 mV'
