# a saturation margin 5 mV larger than the design can hold, so the first tail falls 5 mV short at ss_cold
# found from the headroom rows at the design's margin of 50 mV: the least is headroom_tail1 at ss_cold,
# 119.0 mV, and the margin subtracts from every row, so 169.0 mV is the largest margin that passes
set preamp.margin 0.174
