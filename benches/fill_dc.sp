fill_dc: supply current and capacitance between the rails, ku_fill_16 against two sg13g2_fill_8

vku16 rail_ku16 0 dc {vdd} ac 1
xku16 rail_ku16 0 ku_fill_16

vkit8 rail_kit8 0 dc {vdd} ac 1
xkit8a rail_kit8 0 sg13g2_fill_8
xkit8b rail_kit8 0 sg13g2_fill_8

.control
op
let leak_ku16 = abs(i(vku16))
let leak_kit8 = abs(i(vkit8)) / 2

ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let cap_16_ff = abs(imag(i(vku16))) / omega * 1e15
let cap_kit8_ff = abs(imag(i(vkit8))) / omega / 2 * 1e15
let leak_16_pa = op1.leak_ku16 * 1e12
let leak_kit8_pa = op1.leak_kit8 * 1e12

echo "leak_16_pa = $&leak_16_pa"
echo "leak_kit8_pa = $&leak_kit8_pa"
echo "cap_16_ff = $&cap_16_ff"
echo "cap_kit8_ff = $&cap_kit8_ff"
.endc
.end
