# three stages, the first without cross-coupled loads, the last equalised
kit sky130A
preamp {
    stages 3
    tail1  {w 2 l 2 m 4}
    tailcap1 {w 4 l 4 m 1}
    in1    {w 2 l 1 m 2}
    load1  {w 1 l 4 m 1}
    tail2  {w 2 l 2 m 2}
    in2    {w 2 l 1 m 2}
    load2  {w 1 l 4 m 1}
    cross2 {w 0.5 l 4 m 1}
    tail3  {w 2 l 2 m 2}
    in3    {w 2 l 1 m 2}
    load3  {w 1 l 4 m 2}
    cross3 {w 1 l 4 m 1}
    eq3    {w 1 l 0.5 m 1}
    dummy3 {w 0.5 l 0.5 m 1}
}
bench {
    iref 0.5e-6
    ref  {w 2 l 2 m 1}
}
