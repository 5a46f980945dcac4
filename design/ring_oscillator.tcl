# sizes of the ring oscillator: widths and lengths in um, resistors as
# res_generic_nd strips; bin/pengm size ring_oscillator evaluates them at
# every corner and checks the clock band of the comparator
kit sky130A
stages 5

# beta multiplier: m2 is k units of m1 with rb in its source, pfet mirror
bias {
    m1     {w 4 l 2}
    k      4
    rb     {w 0.42 l 300}
    mirror {w 1 l 8}
    copies 15
}

# the start-up pulls vpb low while the detector, four units of m1, carries
# less than the stacked pull-ups give; the pull-ups stay off while en is low
startup {
    switch   {w 0.42 l 1}
    detector 4
    pullup   {w 0.42 l 8 count 4}
}

# each reference diode takes a resistor from the far rail, so its current
# follows vdd less its own V_GS, as the travels do
reference {
    nunit {w 0.42 l 4}
    punit {w 1 l 4}
    nref  2
    ncopy 1
    pref  2
    r3    {w 0.42 l 3300}
    r4    {w 0.42 l 2700}
}

# each stage: current sources of one unit, minimum inner devices and
# nfet and pfet gate loads
stage {
    source_n 1
    source_p 1
    inner_n  {w 0.42 l 0.5}
    inner_p  {w 0.42 l 0.5}
    load_n   {w 1 l 1}
    load_p   {w 1 l 1}
}

# nand of the last stage and en, then an inverter
output {
    nand_n {w 0.42 l 0.5}
    nand_p {w 0.42 l 0.5}
    inv_n  {w 0.42 l 0.5}
    inv_p  {w 0.84 l 0.5}
    load   20e-15
}

# enable inverter and the switches that hold the beta multiplier off while
# en is low (r3 and r4 still feed the references, so the stages keep running)
enable {w 0.42 l 0.5}

# the comparator's bench values, which hold the clock band
band {bench build/comparator/bench.tcl}
