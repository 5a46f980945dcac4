# the first stage one bias unit above the design's 4 uA, the first whole step that takes the supply row past its limit
# found from the supply_ua row: the design reads 7.54 uA at ff_cold, its worst corner, against the limit of
# 8.0 uA; a tail grows by whole bias units of 0.5 uA, and 4.5 uA reads 8.04 uA
set preamp.stage1.current 4.5e-6
