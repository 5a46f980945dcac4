deck with a device of no model
xbad d g 0 0 sky130_fd_pr__nfet_nokit w=1 l=1
vd d 0 1
vg g 0 1
.control
op
.endc
.end
