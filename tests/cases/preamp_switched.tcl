# eq across the second stage with dummies, and a capacitor on the first
# stage's common source
kit sky130A
preamp {
    tail1    {w 2 l 2 m 8}
    tailcap1 {w 12.5 l 8 m 3}
    in1      {w 5 l 0.5 m 2}
    load1    {w 0.42 l 3 m 1}
    tail2    {w 2 l 2 m 3}
    in2      {w 1.5 l 0.7 m 2}
    load2    {w 0.42 l 6 m 1}
    eq2      {w 0.42 l 1 m 1}
    dummy2   {w 0.42 l 0.5 m 1}
}
bench {
    iref 0.5e-6
    ref  {w 2 l 2 m 1}
}
