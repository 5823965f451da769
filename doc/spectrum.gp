# THD spectrum of the model, with the whole filter's bins 2 to 4 MHz on transistors
# Call with: gnuplot -e "spectrum='RUN/spectrum.txt'; harmonics='POINTS'; label='RUN LABEL'; out='doc/thd_spectrum.png'" doc/spectrum.gp

set terminal pngcairo size 800,500 font ",9" noenhanced
set output out
set title label
set grid
set xlabel "frequency (MHz)"
set ylabel "level relative to the fundamental (dB)"
set yrange [-140:10]
set key top right box opaque

# Draw each bin as a line from the floor, with the specification's THD limits
set arrow 1 from graph 0, first -50 to graph 1, first -50 nohead dashtype 2
set arrow 2 from graph 0, first -60 to graph 1, first -60 nohead dashtype 3
set label 1 "THD limit -50 dB" at graph 0.02, first -47
set label 2 "stretch -60 dB" at graph 0.02, first -57
plot spectrum using ($1/1e6):(-140):(0):($2+140) with vectors nohead linewidth 1.5 title "model, one line a bin", \
     harmonics using ($1/1e6):2 with points pointtype 7 pointsize 1.2 title "transistors, filter bench at code 3: 2, 3 and 4 MHz bins"
