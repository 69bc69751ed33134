node held only by a capacitor and a current source
vsupply supply 0 dc 1.2
rload supply 0 1k
cfloat floating 0 1p
ifloat floating 0 dc 1u

.control
set num_threads=1
op
echo "floating = $&v(floating)"
.endc
.end
