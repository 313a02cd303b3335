# Main figures against corner
# Call with -e "data='build/datasheet/corners.csv'; output='doc/corners.png'; run='NAME'"
if (!exists("data")) data = 'corners.csv'
if (!exists("output")) output = 'corners.png'
if (!exists("run")) run = ''

set terminal pngcairo size 1020,400 font ',9'
set output output
set datafile separator ','
set datafile columnheaders
set grid ytics
set xrange [-0.4:2.4]
set offsets 0, 0, graph 0.1, graph 0.1
set key below font ',8' maxrows 2
set multiplot layout 1,3 title run font ',9'

# Eye heights of the lane and of the model
set title 'Eye height (mV)'
plot data using 0:"eye_long":xtic(1) with linespoints lw 2 pt 7 lc rgb '#1f5fa0' title 'long, far end (extracted array)', \
     '' using 0:"eye_short" with linespoints lw 2 pt 7 lc rgb '#c05020' title 'short, far end (extracted array)', \
     '' using 0:"model_eye_long" with linespoints lw 1 dt 2 pt 6 lc rgb '#1f5fa0' title 'long, model at 1e-12', \
     '' using 0:"model_eye_short" with linespoints lw 1 dt 2 pt 6 lc rgb '#c05020' title 'short, model at 1e-12'

# Energy per bit
set title 'Energy per bit (pJ/bit)'
plot data using 0:"energy_long":xtic(1) with linespoints lw 2 pt 7 lc rgb '#1f5fa0' title 'long-route mode (extracted array)', \
     '' using 0:"energy_short" with linespoints lw 2 pt 7 lc rgb '#c05020' title 'short-route mode (extracted array)'

# Return loss, worst of both temperatures
set title 'Return loss at the pad (dB)'
plot data using 0:"return_loss":xtic(1) with linespoints lw 2 pt 7 lc rgb '#1f5fa0' title 'extracted array, worst temperature'

unset multiplot
