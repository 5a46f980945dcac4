# targets of the comparator's equation set: currents in A, gm/ID in 1/V,
# widths and lengths in um, capacitances in F; bin/pengm size comparator
# turns them into sizes
kit sky130A

# column bias line; every tail is a whole number of these units
bias {current 0.5e-6 gm_id 10.86 l 4}

# the topology study's choice: diode loads only (r = 0), the first pair in
# the vdd well, eq across the second stage. Long first-stage loads raise A1,
# which divides the noise of the loads and of stage 2. Neutralising nfets
# cancel the first pair's drain overlap, and nfet capacitors on mid slow the
# first stage, which narrows the noise band and keeps the edges that reach
# pre off the inputs. eq has no dummies, because dummies driven through the
# comparator's own inverter switch late and kick pre
preamp {
    stage1 {
        current 4e-6
        in      {gm_id 18.5 l 0.5 well vdd}
        load    {gm_id 5.9 l 4}
        bleed   {current 0.625e-6 reference 0.125e-6 w 0.42 l 8}
        r 0
        neutral {l 0.5 device pfet ratio 1}
        cap     {w 4.5 l 2}
    }
    stage2 {
        current 2e-6
        in   {gm_id 13.5 l 0.7 well source}
        load {gm_id 4 l 3}
        r 0
        eq   {w 0.42 l 1 dummies 0}
    }
    margin 0.05
}

# wiring on each net: mid and pre from the extraction of the preamplifier's
# layout at commit c5fa834 (the larger side of each pair); lat, pl, latch
# and out are estimates until the whole layout exists
wiring {mid 13.5e-15 pre 7.7e-15 lat 5e-15 pl 3e-15 latch 3e-15 out 3e-15}

coupling {c 200e-15}

# plate capacitors hold the plates' common mode against the az, eq and
# strobe edges that reach them through the pre-latch
plate {c 20e-15}

# always-on pre-latch between the plates and the latch, two bias units, its
# pair in its own well, diode loads
prelatch {
    current 1e-6
    in   {gm_id 19 l 1}
    load {gm_id 7 l 3}
    eq   {w 0.42 l 1}
}

# long auto-zero switches, because their leakage at 125 C droops the plates
autozero {w 0.42 l 2}

# the input pair's area comes from its offset allotment
latch {
    input {gm_id 12 l 1}
    integration 1e-9
    tail {l 3}
    precharge {w 0.84 l 0.5}
    reset {w 0.84 l 0.5}
    output {n {w 1 l 1} p {w 2 l 1} tail {w 0.42 l 2}}
}

# set-reset latch and output inverter
logic {n {w 0.42 l 0.5} p {w 0.84 l 0.5}}

# eq is held for this fraction of a clock from each input step
clock {eq 0.5}
