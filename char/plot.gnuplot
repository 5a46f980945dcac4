# called by bin/pengm char with folder, output, width and height set
set terminal pngcairo size width, height font ",9"
set output output
set multiplot layout 2, 3 title "nfet\\_g5v0d10v5 (top) and pfet\\_g5v0d10v5 (bottom), W = 10 um, tt, 27 C, |V_{DS}| = 1.65 V, V_{SB} = 0"
set grid
set key top right font ",8"
lengths = "0.5 1 2 4 8"

do for [device in "nfet pfet"] {
    data = folder . "/" . device . ".dat"

    set logscale x
    unset logscale y
    set xlabel "I_D/W (A/um)"
    set xtics 100
    set ylabel "g_m/I_D (1/V)"
    set format x "%.0e"
    plot for [i = 0:4] data index i using 2:1 with lines title "L = " . word(lengths, i + 1) . " um"

    unset logscale x
    set xtics autofreq
    set format x "%g"
    set xlabel "g_m/I_D (1/V)"
    set ylabel "g_m/g_{ds}"
    set logscale y
    plot for [i = 0:4] data index i using 1:3 with lines notitle

    set ylabel "f_T (Hz)"
    set format y "%.0e"
    plot for [i = 0:4] data index i using 1:4 with lines notitle
    set format y "%g"
    unset logscale y
}
unset multiplot
