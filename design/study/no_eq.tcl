# two diode-loaded stages without equalisation
kit sky130A
preamp {
    stages 2
    tail1  {w 2 l 2 m 7}
    in1    {w 5 l 0.5 m 1}
    load1  {w 0.84 l 9 m 1}
    tail2  {w 2 l 2 m 4}
    in2    {w 4 l 0.5 m 1}
    load2  {w 0.42 l 3.5 m 1}
}
bench {
    iref 0.5e-6
    ref  {w 2 l 2 m 1}
}
