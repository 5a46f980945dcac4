# eq on the second stage only, behind a first stage of plain diode loads that
# does not collapse
kit sky130A
preamp {
    tail1  {w 2 l 2 m 6}
    in1    {w 4 l 1 m 4}
    load1  {w 1 l 1 m 1}
    tail2  {w 2 l 2 m 3}
    in2    {w 4 l 1 m 2}
    load2  {w 0.42 l 8 m 2}
    cross2 {w 0.42 l 8 m 1}
    eq2    {w 1 l 0.5 m 1}
}
bench {
    iref 0.5e-6
    ref  {w 2 l 2 m 1}
}
