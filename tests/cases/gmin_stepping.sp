node whose current balance has no real root
rload node 0 1k

* the source pushes 1 mA (v^2 + 1) into the node, always above v / 1k
bsource 0 node i=1e-3*(v(node)*v(node)+1)

.control
set num_threads=1
op
echo "node = $&v(node)"
.endc
.end
