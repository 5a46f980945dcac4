# a saturation margin 5 mV below the largest that the design can hold, which must still pass
# found from the headroom rows at the design's margin of 50 mV: the least is headroom_tail1 at ss_cold,
# 119.0 mV, and the margin subtracts from every row, so 169.0 mV is the largest margin that passes
set preamp.margin 0.164
