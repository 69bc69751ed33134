fill_dc: supply current and capacitance between the rails, ku_fill_16 and ku_fill_3 against the kit's fillers

vku16 rail_ku16 0 dc {vdd} ac 1
xku16 rail_ku16 0 ku_fill_16

vku3 rail_ku3 0 dc {vdd} ac 1
xku3 rail_ku3 0 ku_fill_3

* two sg13g2_fill_8 are the width class of ku_fill_16, sg13g2_fill_1 with sg13g2_fill_2 that of ku_fill_3
vkit16 rail_kit16 0 dc {vdd} ac 1
xkit8a rail_kit16 0 sg13g2_fill_8
xkit8b rail_kit16 0 sg13g2_fill_8

vkit3 rail_kit3 0 dc {vdd} ac 1
xkit1 rail_kit3 0 sg13g2_fill_1
xkit2 rail_kit3 0 sg13g2_fill_2

.control
op
let leak_ku16 = abs(i(vku16))
let leak_ku3 = abs(i(vku3))
let leak_kit16 = abs(i(vkit16))
let leak_kit3 = abs(i(vkit3))

ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let cap_16_ff = abs(imag(i(vku16))) / omega * 1e15
let cap_3_ff = abs(imag(i(vku3))) / omega * 1e15
let cap_kit16_ff = abs(imag(i(vkit16))) / omega * 1e15
let cap_kit3_ff = abs(imag(i(vkit3))) / omega * 1e15
let leak_16_pa = op1.leak_ku16 * 1e12
let leak_3_pa = op1.leak_ku3 * 1e12
let leak_kit16_pa = op1.leak_kit16 * 1e12
let leak_kit3_pa = op1.leak_kit3 * 1e12

echo "leak_16_pa = $&leak_16_pa"
echo "leak_3_pa = $&leak_3_pa"
echo "leak_kit16_pa = $&leak_kit16_pa"
echo "leak_kit3_pa = $&leak_kit3_pa"
echo "cap_16_ff = $&cap_16_ff"
echo "cap_3_ff = $&cap_3_ff"
echo "cap_kit16_ff = $&cap_kit16_ff"
echo "cap_kit3_ff = $&cap_kit3_ff"
.endc
.end
