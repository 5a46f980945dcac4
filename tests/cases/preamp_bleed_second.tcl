# a bleed beside the second stage's loads
kit sky130A
preamp {
    tail1       {w 3.72 l 4 m 8}
    in1         {w 2.76 l 0.5 m 4}
    well1       vdd
    load1       {w 1.2 l 4 m 1}
    bleed1      {w 0.42 l 8 m 5}
    bleedref1   {w 0.42 l 8 m 1}
    bleedsrc1   {w 0.45 l 4 m 1}
    neutral1    {w 2.76 l 0.5 m 2}
    neutraltype1 pfet
    tail2       {w 3.72 l 4 m 4}
    in2         {w 0.95 l 0.7 m 2}
    load2       {w 0.42 l 3 m 1}
    eq2         {w 0.42 l 1 m 1}
    bleed2      {w 0.42 l 8 m 2}
    bleedref2   {w 0.42 l 8 m 1}
    bleedsrc2   {w 0.45 l 4 m 1}
}
bench {
    iref 0.5e-6
    ref  {w 3.72 l 4 m 1}
}
