* a model library with a section that calls another
.lib ss
.include continuous/parameters_fet_ss.spice
.endl ss

.lib tt
.lib "sky130.lib.spice" ss
.endl tt
