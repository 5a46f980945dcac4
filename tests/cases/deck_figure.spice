deck that prints the voltage it is given
.param figure=1
v1 a 0 {figure}
r1 a b 1k
c1 b 0 1n
.control
set num_threads=1
tran 1n 200u
let value = v(a)[length(v(a)) - 1]
echo "figure = $&value"
.endc
.end
