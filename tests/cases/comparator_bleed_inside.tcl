# a bleed just inside the share of the starved side that the design allows, which must pass
# found from the starved1 row as for the case past it; four references of 0.174 uA give 0.696 uA, a share
# of 0.955
set preamp.stage1.bleed {current 0.696e-6 reference 0.174e-6 w 0.42 l 8}
# less wiring on pre keeps the settled fraction above 0.95 with the narrower diode that the larger bleed leaves
set wiring.pre 7.2e-15
