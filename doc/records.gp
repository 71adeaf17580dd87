# Records from `make records_thd records_transfer records_gain`: model THD at every corner,
# trim transfer, THD over level, gain transfer
# Call with: gnuplot -e "records='build/records'" doc/records.gp

set terminal pngcairo size 640,400 font "sans,10"
set grid

set output "doc/model_thd_frequency.png"
set title "Real-number model THD at 0 dBFS, 128 samples, every corner (bench model)"
set logscale x
set xtics ("0.1" 0.1, "0.2" 0.2, "0.5" 0.5, "1" 1, "2" 2, "5" 5)
set xrange [0.07:6]
set xlabel "Input frequency (MHz)"
set ylabel "THD (dBc)"
set key bottom left
set offsets 0, 0, 2, 12
corners = "typical slow_cold fast_hot fs_hot sf_cold"
plot for [corner in corners] records."/model_thd_frequency.txt" using ($2/1e6):(strcol(1) eq corner ? $3 : NaN) \
     skip 1 with linespoints lw 2 pt 7 ps 0.6 title corner noenhanced
unset logscale x
set xtics autofreq
set offsets 0, 0, 0, 0

set output "doc/trim_transfer.png"
set title "Offset trim transfer, input shorted, typical corner (benches model and procedure)"
set xrange [0:63]
set xlabel "Trim code"
set ylabel "Input-referred offset (mV)"
set key top left
plot records."/trim_transfer.txt" using 1:2 skip 1 with lines lw 2 title "real-number model", \
     records."/trim_transfer.txt" using 1:3 skip 1 with linespoints lw 1 pt 7 ps 0.5 title "transistors, mismatch sample 1"

set output "doc/model_thd_level.png"
set title "THD over level at 2.89 MHz, typical corner (records.tcl level)"
set xrange [-12.5:0.5]
set xlabel "Input level (dBFS)"
set ylabel "THD (dBc)"
set key top left
plot records."/model_thd_level.txt" using 1:2 skip 1 with linespoints lw 2 pt 7 ps 0.6 title "real-number model", \
     records."/model_thd_level.txt" using 1:3 skip 1 with linespoints lw 2 pt 5 ps 0.6 title "transistors"

set output "doc/gain_transfer.png"
set title "Held gain over the gain code, typical corner (benches gain and model)"
set xrange [0:63]
set xlabel "Gain code"
set ylabel "Held differential gain"
set key top left
plot records."/model_gain_transfer.txt" using 1:2 skip 1 with lines lw 2 title "real-number model", \
     records."/transistor_gain_transfer.txt" using 1:2 skip 1 with linespoints lw 1 pt 7 ps 0.5 title "transistors"
