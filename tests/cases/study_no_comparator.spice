* no comparator: 20 fF of gate on each input and the plates' bottom ends held
cgate_p inp 0 20f
cgate_n inn 0 20f
rpre_p pre_p 0 1meg
rpre_n pre_n 0 1meg
.control
set vos3 = 0.001
.endc
