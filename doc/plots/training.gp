# Training trace plot
# Call with -e "long='LANE_RUN/training_long.csv'; short='LANE_SHORT_RUN/training_short.csv'; output='doc/training_ss.png'"
# An empty or missing short leaves the short route out.
if (!exists("long")) long = 'training_long.csv'
if (!exists("short")) short = ''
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

if (strlen(short) > 0) {
    plot long using 1:2 skip 1 with linespoints lw 2 pt 7 lc rgb '#1f5fa0' title 'long route', \
         short using 1:2 skip 1 with linespoints lw 2 pt 5 lc rgb 'dark-red' title 'short route, short-route mode', \
         25 with lines dt 2 lc rgb 'black' title 'limit 25 mV'
} else {
    plot long using 1:2 skip 1 with linespoints lw 2 pt 7 lc rgb '#1f5fa0' title 'long route', \
         25 with lines dt 2 lc rgb 'black' title 'limit 25 mV'
}
