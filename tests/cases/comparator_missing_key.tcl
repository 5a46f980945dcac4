kit sky130A
bias {current 0.5e-6 gm_id 10.86 l 2}
preamp {
    stage1 {
        current 4e-6
        in   {gm_id 17.5 l 0.5 well vdd}
        load {gm_id 6.5 l 2}
        r 0
    }
    stage2 {
        current 3e-6
        in   {gm_id 15 l 1 well source}
        load {l 3}
        r 0
        eq   {w 0.42 l 1}
    }
    margin 0.05
}
wiring {mid 11.3e-15 pre 9.1e-15 lat 5e-15 latch 3e-15 out 3e-15}
coupling {c 200e-15}
autozero {w 0.42 l 2}
latch {
    input {gm_id 12 l 1}
    integration 2e-9
    tail {l 0.5}
    precharge {w 0.84 l 0.5}
    reset {w 0.84 l 0.5}
    output {n {w 1 l 1} p {w 2 l 1}}
}
logic {n {w 0.84 l 0.5} p {w 1.68 l 0.5}}
clock {eq 0.5}
