set terminal pngcairo size 720,420 font ',10'
set output 'doc/powerup_typ.png'
set xlabel 'time (us)'
set ylabel 'V'
set grid
set key bottom right
set title 'ronboost power-up, typical corner'
plot '/work/runs/ci_final/ronboost/build/signoff/ronboost/spec/powerup/typ/waves.dat' every ::1 using ($1*1e6):3 with lines lw 2 title 'vout', \
     '' every ::1 using ($1*1e6):10 with lines lw 2 title 'pgood'
