two voltage sources of different value in parallel
vfirst supply 0 dc 1.0
vsecond supply 0 dc 1.2
rload supply 0 1k

.control
set num_threads=1
op
echo "supply = $&v(supply)"
.endc
.end
