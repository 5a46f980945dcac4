# a well tie that is neither the source nor vdd
kit sky130A

# widths and lengths in um, m is the number of unit devices
preamp {
    tail1    {w 2 l 2 m 8}
    in1      {w 4.5 l 0.5 m 2}
    well1    ground
    load1    {w 1 l 2 m 1}
    tail2    {w 2 l 2 m 3}
    in2      {w 0.6 l 0.7 m 2}
    load2    {w 0.42 l 6 m 1}
    eq2      {w 0.42 l 1 m 1}
    dummy2   {w 0.42 l 0.5 m 1}
}

# column bias generator of the benches: a diode-connected tail unit
bench {
    iref 0.5e-6
    ref  {w 2 l 2 m 1}
}
