# cross-coupled loads at a ratio of exactly 0.5 in both stages
kit sky130A

# widths and lengths in um, m is the number of unit devices
preamp {
    tail1  {w 2 l 2 m 6}
    in1    {w 4 l 1 m 4}
    load1  {w 1 l 3 m 2}
    cross1 {w 1 l 3 m 1}
    tail2  {w 2 l 2 m 3}
    in2    {w 4 l 1 m 2}
    load2  {w 1 l 4 m 2}
    cross2 {w 1 l 4 m 1}
}

# column bias generator of the benches: a diode-connected tail unit
bench {
    iref 0.5e-6
    ref  {w 2 l 2 m 1}
}
