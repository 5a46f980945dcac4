res_generic_nd strips of the ring oscillator, 0.1 V across each
v1 a 0 0.1
xr1 a 0 0 sky130_fd_pr__res_generic_nd w=0.42 l=300
v2 b 0 0.1
xr2 b 0 0 sky130_fd_pr__res_generic_nd w=0.42 l=3300
.control
set num_threads=1
op
print 0.1/(-i(v1)) 0.1/(-i(v2))
.endc
.end
