node whose current balance loses its root partway through a transient
vcontrol control 0 pwl(0 -1 1u 1)
rload node 0 1k

* a real root exists only while v(control) stays below 0.25 V
bsource 0 node i=1e-3*(v(node)*v(node)+v(control))

.control
set num_threads=1
tran 10n 1u
let node_start = v(node)[0]
echo "node_start = $&node_start"
.endc
.end
