# Filter response, model and transistor points
# Call with: gnuplot -e "model='RUN/response.txt'; filter='POINTS/filter.txt'; trim='POINTS/trim.txt'; alias='POINTS/alias.txt'; label='RUN LABEL'; out='doc/response.png'" doc/response.gp

set terminal pngcairo size 800,500 font ",9" noenhanced
set output out
set multiplot layout 1,2 title label margins 0.08,0.98,0.11,0.88 spacing 0.08,0
set grid
set xlabel "frequency (MHz)"
set ylabel "gain (dB)"
set key bottom left box opaque

# Passband, to just past its 2.5 MHz edge
set xrange [0:3]
set yrange [-1.5:0.5]
plot model using ($1/1e6):2 with lines linewidth 1.5 title "model", \
     filter using ($1/1e6):2 with points pointtype 7 pointsize 1.2 title "filter bench, 1 MHz", \
     trim using ($1/1e6):2 with points pointtype 5 pointsize 1.2 title "trim bench, picked code"

# Whole first Nyquist zone of the input rate, with the band that folds onto the passband
set xrange [0:15]
set yrange [-80:5]
set key top right
set object 2 rectangle from 7.5,-80 to 12.5,5 fillstyle transparent solid 0.08 noborder
set arrow 1 from 7.5,-30 to 12.5,-30 nohead dashtype 2
set label 1 "alias limit -30 dB" at 7.7,-27
plot model using ($1/1e6):2 with lines linewidth 1.5 title "model", \
     filter using ($1/1e6):2 with points pointtype 7 pointsize 1.2 title "filter bench", \
     trim using ($1/1e6):2 with points pointtype 5 pointsize 1.2 title "trim bench", \
     alias using ($1/1e6):2 with points pointtype 9 pointsize 1.4 title "alias bench, input tones"
unset multiplot
