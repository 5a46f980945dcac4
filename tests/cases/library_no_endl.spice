* a model library whose tt section is cut off
.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
