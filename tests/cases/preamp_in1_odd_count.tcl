# first pair of an odd unit count, which no ABBA row can hold
kit sky130A
preamp {
    tail1  {w 2 l 2 m 6}
    in1    {w 4 l 1 m 5}
    load1  {w 1 l 3 m 2}
    cross1 {w 1 l 3 m 1}
    tail2  {w 2 l 2 m 3}
    in2    {w 4 l 0.5 m 2}
    load2  {w 0.4151 l 4 m 2}
    cross2 {w 0.42 l 8 m 1}
}
bench {
    iref 0.5e-6
    ref  {w 2 l 2 m 1}
}
