# Bathtub plot
# Call with -e "data='RUN/bathtub_long.csv'; output='doc/bathtub_long_ss.png'"
if (!exists("data")) data = 'bathtub.csv'
if (!exists("output")) output = 'bathtub.png'
if (!exists("title")) title = 'Bathtub, long route, trained taps, ss (estimate, 2 mV and 2 ps rms)'

set terminal pngcairo size 900,600 font ',11'
set output output
set datafile separator ','
set title title
set xlabel 'sampling phase in the UI (ps)'
set ylabel 'log10 BER at a 0 V threshold'
set grid
set key bottom right
set yrange [-20:0]

plot data using 1:2 skip 1 with lines lw 2 lc rgb '#1f5fa0' title 'estimate', \
     -12 with lines dt 2 lc rgb 'black' title '1e-12'
