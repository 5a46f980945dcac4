# comparator with plate capacitors, an eq switch on the pre-latch and a neutralised first stage
kit sky130A

preamp {
    stages 2
    tail1 {w 3.65 l 4 m 8}
    in1 {w 2.6 l 0.5 m 4}
    load1 {w 0.42 l 4 m 1}
    well1 vdd
    cap1 {w 1.5 l 2 m 1}
    neutral1 {w 4.88 l 0.5 m 1}
    tail2 {w 3.65 l 4 m 4}
    in2 {w 0.59 l 0.7 m 2}
    load2 {w 0.42 l 3 m 1}
    well2 source
    eq2 {w 0.42 l 1 m 1}
}

bench {
    iref 5e-07
    ref {w 3.65 l 4 m 1}
}

coupling {
    w 9.85
    l 9.85
}

plate {
    w 3.01
    l 3.01
}

prelatch {
    tail {w 3.65 l 4 m 2}
    in {w 2.69 l 1 m 4}
    load {w 0.42 l 3 m 1}
    eq {w 0.42 l 1 m 1}
}

autozero {
    w 0.42
    l 2
    m 1
}

latch {
    input {w 2.15 l 1 m 1}
    precharge {w 0.84 l 0.5 m 1}
    reset {w 0.84 l 0.5 m 1}
    outputn {w 1 l 1 m 1}
    outputp {w 2 l 1 m 1}
    outtail {w 0.42 l 2 m 1}
    tail {w 1.68 l 3 m 1}
}

logic {
    n {w 0.42 l 0.5 m 1}
    p {w 0.84 l 0.5 m 1}
}
