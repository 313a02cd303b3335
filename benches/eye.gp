# Far-end eye plot
# Call with -e "data='RUN/eye.csv'; output='doc/eye_long_tt.png'"
if (!exists("data")) data = 'eye.csv'
if (!exists("output")) output = 'eye.png'
if (!exists("title")) title = 'Far-end eye, long route, tt'

set terminal pngcairo size 900,600 font ',11'
set output output
set datafile separator ','
set datafile commentschars '#'
set title title
set xlabel 'time (ps)'
set ylabel 'v(farp) - v(farn) (mV)'
set grid
unset key
set xrange [0:666.667]

# Traces are split by blank lines, so each bit is drawn on its own
plot data using 1:2 with lines lw 1 lc rgb '#1f5fa0' notitle
