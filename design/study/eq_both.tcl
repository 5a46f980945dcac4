# both stages equalised behind a first stage with a light cross-coupled load that does not collapse
kit sky130A
preamp {
    tail1    {w 2 l 2 m 8}
    tailcap1 {w 10 l 10 m 2}
    in1      {w 10 l 1 m 1}
    # load1 is kept short so that mid stays near 1.0 V at ff_hot, which
    # leaves the pair saturated at a 0.3 V input
    load1    {w 0.84 l 4 m 2}
    cross1   {w 0.42 l 6 m 1}
    # dummies are left out because eqb passes their threshold about half an
    # edge before eq turns the switch on, so they added to the kick
    eq1      {w 0.42 l 1 m 1}
    tail2    {w 2 l 2 m 3}
    in2      {w 4 l 1 m 1}
    load2    {w 0.42 l 7 m 1}
    eq2      {w 0.42 l 0.5 m 1}
}
bench {
    iref 0.5e-6
    ref  {w 2 l 2 m 1}
}
