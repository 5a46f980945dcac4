* a 2 fF capacitor into inp, driven by a 1 V step of 1 ns at 1000 ns, beside
* 20 fF of gate on each input
cgate_p inp 0 20f
cgate_n inn 0 20f
ckick inp kick 2f
vkick kick 0 pwl(0 0 1000n 0 1001n 1)
rpre_p pre_p 0 1meg
rpre_n pre_n 0 1meg
.control
set vos3 = 0.001
.endc
