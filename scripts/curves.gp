# =============================================================================
# curves.gp    gnuplot script of the datasheet curves
# =============================================================================

set terminal pngcairo size 640,360 font ",10"
set grid
set key top right

# step ring at tt
set output output.'/step_tt.png'
set xlabel 'time (us)'
set ylabel 'differential output (mV)'
set y2label 'READY (V)'
set y2tics
plot data.'/step.dat' using 1:2 with lines lw 1 title 'OUTP - OUTN', \
     '' using 1:3 axes x1y2 with lines lw 1 dt 2 title 'READY'

# wake-up envelope at tt
set output output.'/wake_tt.png'
plot data.'/wake.dat' using 1:2 with lines lw 1 title 'OUTP - OUTN, tones at f0 and 2 f0', \
     '' using 1:3 axes x1y2 with lines lw 1 dt 2 title 'READY'

# two-tone spectrum of the model
unset y2label
unset y2tics
set output output.'/two_tone_tt.png'
set xlabel 'frequency (MHz)'
set ylabel 'differential output (dBVrms)'
set yrange [-160:0]
plot data.'/two_tone.dat' using 1:(-160):(0):($2 + 160) with vectors nohead lw 2 \
     title 'model, tt, 50 mVrms per tone'
