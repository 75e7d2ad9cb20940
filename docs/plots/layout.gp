# A layout picture with its caption. gnuplot -e "raw='...'; out='...'; caption='...'"
set terminal pngcairo size 800,840 font "sans,10" noenhanced
set output out
unset border
unset tics
unset key
set lmargin 0
set rmargin 0
set tmargin 0
set bmargin 2.5
set size ratio -1
set label 1 caption at screen 0.01, screen 0.015 font "sans,8" textcolor rgb "#404040"
plot raw binary filetype=png with rgbimage
