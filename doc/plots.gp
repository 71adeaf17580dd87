# Datasheet curves from the typical-corner runs that `make plots` makes.
# Call with: gnuplot -e "runs='build/plots/spec'" doc/plots.gp

set terminal pngcairo size 640,400 font "sans,10"
set grid
set key off

set output "doc/track_response.png"
set title "Track-mode response, sampler extracted, typical corner (bench track)"
set logscale x
set format x "10^{%L}"
set xlabel "Frequency (Hz)"
set ylabel "Differential gain (dB)"
plot runs."/track/typical/track.txt" using 1:(20*log10($2)) skip 1 with lines lw 2
unset logscale x
set format x "%g"

set output "doc/thd_spectrum.png"
set title "Held samples at 4.92 MHz, 128 samples, sampler extracted, typical corner (bench thd)"
set xlabel "Frequency (MHz)"
set ylabel "Magnitude (dBc)"
set yrange [-160:5]
set xrange [0:5.1]
stats runs."/thd/typical/spectrum.txt" using 2 skip 1 nooutput
plot runs."/thd/typical/spectrum.txt" using ($1/1e6):(-160):(0):(20*log10($2/STATS_max+1e-12)+160) skip 1 with vectors nohead lw 2
set autoscale y
set autoscale x

set output "doc/settle_step.png"
set title "Full-scale step 1 ns after a hold edge, sampler extracted, typical corner (bench settle)"
set xrange [1.35:1.85]
set xlabel "Time (us)"
set ylabel "Voltage (V)"
set key top left
plot runs."/settle/typical/settle.txt" using ($1*1e6):2 skip 1 with lines lw 2 title "held output, outp - outn", \
     runs."/settle/typical/settle.txt" using ($1*1e6):($3-$4) skip 1 with lines lw 1 title "source, differential"
