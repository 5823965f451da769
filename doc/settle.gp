# Recursion settling waveform
# Call with: gnuplot -e "window='POINTS/settle.txt'; final='0.4012'; band='0.0004'; settle_ns='33.3'; label='RUN LABEL'; out='doc/settle_85c.png'" doc/settle.gp

set terminal pngcairo size 800,500 font ",9" noenhanced
set output out
set multiplot layout 2,1 title label margins 0.1,0.97,0.1,0.9 spacing 0,0.1
set grid
set key bottom right box opaque
final = real(final)
band = real(band)
limit = 45.0

# Whole long phase B
set xlabel "time from the start of phase B (ns)"
set ylabel "voutp - voutn (V)"
set arrow 1 from first limit, graph 0 to first limit, graph 1 nohead dashtype 2
set label 1 "45 ns" at first limit, graph 0.9 offset 0.5,0
plot window using 1:2 with lines linewidth 1.5 title "extracted recursion section, 0.4 V step"

# Close-up on the band of 0.1 % of the step around the final value
set ylabel "voutp - voutn - final (mV)"
set yrange [-5*band*1e3:5*band*1e3]
set arrow 2 from graph 0, first band*1e3 to graph 1, first band*1e3 nohead linecolor "grey40"
set arrow 3 from graph 0, first -band*1e3 to graph 1, first -band*1e3 nohead linecolor "grey40"
set arrow 4 from first real(settle_ns), graph 0 to first real(settle_ns), graph 1 nohead dashtype 3 linecolor "red"
set label 2 sprintf("settled at %s ns", settle_ns) at first real(settle_ns), graph 0.75 offset 0.5,0
plot window using 1:(($2-final)*1e3) with lines linewidth 1.5 title "error against the final value, with the 0.1 % band"
unset multiplot
