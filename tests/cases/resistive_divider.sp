resistive divider from 1.2 V, three quarters to the output
vsupply supply 0 dc 1.2
rtop supply out 1k
rbottom out 0 3k

.control
set num_threads=1
op
echo "divider_out = $&v(out)"
.endc
.end
