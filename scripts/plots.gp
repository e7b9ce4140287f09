# Draws the datasheet's PNG files in doc/img, which are generated and committed (make plots).
# Usage: gnuplot -e "data='build/plots'" scripts/plots.gp, once scripts/plot_data.tcl has written
# labels.gp and residue_transfer.dat there from a model run and a convert run.

if (!exists("data")) data = 'build/plots'
load data.'/labels.gp'

set encoding utf8
set terminal pngcairo size 720,360 font "DejaVu Sans,10"
set grid
set key top left
set samples 1000

# residue transfer of the step deck, with the ideal radix-1.9 lines over their own ranges
beta = 1.9
full = 0.6
shift = (beta - 1) * full
edge = (full - shift) / beta
bit1(x) = (x >= -edge && x <= full) ? beta * x - shift : 1/0
bit0(x) = (x >= -full && x <= edge) ? beta * x + shift : 1/0
set output 'doc/img/residue_transfer.png'
set title sprintf('Residue transfer, every step of the step deck (%s, extracted core)', model_corner)
set xlabel 'V(L), held differential output (V)'
set ylabel 'V(L+1) (V)'
set xrange [-0.65:0.65]
set yrange [-0.7:0.7]
set object 1 rectangle from -edge, graph 0 to edge, graph 1 behind fillcolor rgb '#e4e4e4' fillstyle solid noborder
set label 1 sprintf("redundancy\n±%.1f mV", 1e3 * edge) at 0.04, -0.55 left
plot bit1(x) with lines dashtype 2 lc rgb '#1f77b4' title 'ideal, bit 1', \
     bit0(x) with lines dashtype 2 lc rgb '#d62728' title 'ideal, bit 0', \
     data.'/residue_transfer.dat' using 1:($3 == 1 ? $2 : 1/0) with points pt 7 ps 0.6 lc rgb '#1f77b4' title 'bit 1', \
     data.'/residue_transfer.dat' using 1:($3 == 0 ? $2 : 1/0) with points pt 7 ps 0.6 lc rgb '#d62728' title 'bit 0'
unset object 1
unset label 1

# INL of every code transition
set output 'doc/img/inl.png'
set title sprintf('INL of a noise-free ramp, worst %s LSB (%s, model of the extracted core)', inl_lsb, model_corner)
set xlabel 'code'
set ylabel 'INL (LSB)'
set xrange [0:4096]
set xtics 512
set autoscale y
plot model_run.'/model_inl.txt' using 1:2 with lines lw 1 lc rgb '#1f77b4' notitle
set xtics autofreq

# output spectrum of the sine record, with noise
set output 'doc/img/spectrum.png'
set title sprintf('%s conversions, SNDR %s dB (%s, model of the extracted core)', \
                  conversions, sndr_db, model_corner)
set xlabel 'frequency (kHz)'
set ylabel 'level (dBFS)'
set xrange [0:125]
set yrange [-140:0]
set label 1 sprintf('sine, %s dBFS at %s kHz', tone_dbfs, tone_khz) at tone_khz + 0, -10 right offset -1, 0
plot model_run.'/model_spectrum.txt' using 2:3 with lines lw 1 lc rgb '#1f77b4' notitle
unset label 1

# power-down and wake, columns taken by name; the pins are drawn as bands above the output
set datafile columnheaders
set output 'doc/img/wake.png'
set title sprintf('Wake from 5 µs power-downs, START 1 µs and 0.5 µs after release (%s, extracted core)', convert_corner)
set xlabel 'time (µs)'
set ylabel 'V(OUTP) - V(OUTN) (V)' offset 0, -3
set xrange [68.0:92.0]
set yrange [-0.8:2.1]
set ytics ('-0.6' -0.6, '-0.3' -0.3, '0' 0, '0.3' 0.3, '0.6' 0.6, 'BUSY' 1.0, 'DONE' 1.4, 'PD' 1.8)
plot convert_run.'/convert.dat' using (column("time") * 1e6):"vout" with lines lw 1 lc rgb '#1f77b4' notitle, \
     '' using (column("time") * 1e6):(0.9 + column("busy") / 9) with lines lw 1 lc rgb '#2ca02c' notitle, \
     '' using (column("time") * 1e6):(1.3 + column("done") / 9) with lines lw 1 lc rgb '#ff7f0e' notitle, \
     '' using (column("time") * 1e6):(1.7 + column("pd") / 9) with lines lw 1 lc rgb '#7f7f7f' notitle
set ytics autofreq

# the +0.33 V and +0.55 V conversions at the OTA output
set output 'doc/img/residue.png'
set title sprintf('OTA output in the conversions of +0.33 V and +0.55 V (%s, extracted core)', convert_corner)
set ylabel 'V(OUTP) - V(OUTN) (V)'
set xrange [60.2:69.0]
set yrange [-0.8:0.8]
set key bottom left
plot convert_run.'/convert.dat' using (column("time") * 1e6):"vout" with lines lw 1 lc rgb '#1f77b4' title 'residue', \
     '' using (column("time") * 1e6):(column("xdut.sample") > 0.9 ? 0.7 : 1/0) with points pt 7 ps 0.3 lc rgb '#d62728' title 'SAMPLE'
