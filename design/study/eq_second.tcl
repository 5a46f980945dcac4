# eq across the second stage only, behind a first stage of plain diode loads
kit sky130A
preamp {
    # first stage
    tail1    {w 2 l 2 m 8}
    in1      {w 4.5 l 0.5 m 2}
    load1    {w 0.6 l 4.3 m 1}

    # tailcap1 holds cs1 still while an input steps, to cut kickback. A larger
    # one slows the recovery of cs1 and costs settling and residual offset.
    tailcap1 {w 12.5 l 8 m 4}

    # second stage
    tail2    {w 2 l 2 m 3}
    in2      {w 0.6 l 0.7 m 2}
    load2    {w 0.42 l 6 m 1}

    # eq2 is kept weak so that the pre nodes meet slowly, because their jump
    # kicks back through both pairs
    eq2      {w 0.42 l 1 m 1}
    dummy2   {w 0.42 l 0.5 m 1}
}
bench {
    iref 0.5e-6
    ref  {w 2 l 2 m 1}
}
