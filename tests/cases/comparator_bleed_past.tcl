# a bleed just past the share of the starved side that the design allows
# found from the starved1 row: the starved side of a 75 mV step carries 1.0637 times the design's 0.625 uA
# at ss_cold (0.6648 uA), so a bleed above 0.6998 uA leaves it under 0.95 times; four references of 0.176 uA
# give 0.704 uA, a share of 0.944
set preamp.stage1.bleed {current 0.704e-6 reference 0.176e-6 w 0.42 l 8}
# less wiring on pre keeps the settled fraction above 0.95 with the narrower diode that the larger bleed leaves
set wiring.pre 7.2e-15
