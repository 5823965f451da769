# Whole-filter waveforms at typical
# Call with: gnuplot -e "waves='RUN/waves.txt'; held='RUN/held.txt'; out='doc/filter_tt.png'" doc/filter_waves.gp

set terminal pngcairo size 900,900 font ",9" noenhanced
set output out
set multiplot layout 4,1 margins 0.1,0.97,0.06,0.97 spacing 0,0.06

# Columns of waves: time and value pairs of sump sumn wp wn voutp voutn vcm pa_e pb_e clk_adc
stats waves using 1 nooutput
stop = STATS_max
start = stop - 300e-9
set xrange [start*1e9:stop*1e9]
set xlabel "time (ns)"
set key top right horizontal

set ylabel "summing node (mV)"
plot waves using ($1*1e9):(($2-$4)*1e3) with lines title "sump - sumn", \
     waves using ($1*1e9):($16*50) with lines dashtype 2 title "phase A (50 mV = high)", \
     waves using ($1*1e9):($18*50) with lines dashtype 3 title "phase B"

set ylabel "differential (V)"
plot waves using ($1*1e9):($6-$8) with lines title "w = wp - wn", \
     waves using ($1*1e9):($10-$12) with lines title "y = voutp - voutn", \
     waves using ($1*1e9):($20/10) with lines dashtype 2 title "clk_adc / 10"

set ylabel "output CM - vcm (mV)"
plot waves using ($1*1e9):((($10+$12)/2-$14)*1e3) with lines title "(voutp + voutn)/2 - vcm"

# Held ADC samples over the whole run
unset xrange
set autoscale x
set xlabel "time (us)"
set ylabel "held output (V)"
plot held using ($1*1e6):2 with lines title "ADC sample (1 MHz tone)"
unset multiplot
