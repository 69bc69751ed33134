decap_dc: capacitance and leakage between the rails, ku_decap_16 and ku_decap_32 against sg13g2_decap_8

* each cell on a supply of its own, so that its current is measured alone
vku16 rail_ku16 0 dc {vdd} ac 1
xku16 rail_ku16 0 ku_decap_16

vku32 rail_ku32 0 dc {vdd} ac 1
xku32 rail_ku32 0 ku_decap_32

vkit8 rail_kit8 0 dc {vdd} ac 1
xkit8a rail_kit8 0 sg13g2_decap_8
xkit8b rail_kit8 0 sg13g2_decap_8

.control
op
let leak_ku16 = abs(i(vku16))
let leak_ku32 = abs(i(vku32))
let leak_kit8 = abs(i(vkit8)) / 2

* capacitance from the reactive current at 1 MHz, far below any gate RC corner
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let cap_16_ff = abs(imag(i(vku16))) / omega * 1e15
let cap_32_ff = abs(imag(i(vku32))) / omega * 1e15
let cap_kit8_ff = abs(imag(i(vkit8))) / omega / 2 * 1e15
let leak_decap16_pa = op1.leak_ku16 * 1e12
let leak_decap32_pa = op1.leak_ku32 * 1e12
let leak_kit8_pa = op1.leak_kit8 * 1e12

* two sg13g2_decap_8 are the width class of ku_decap_16, four that of ku_decap_32
let cap_ratio_16 = real(cap_16_ff) / (2 * real(cap_kit8_ff))
let cap_ratio_32 = real(cap_32_ff) / (4 * real(cap_kit8_ff))
let kit_leak_per_ff = leak_kit8_pa / real(cap_kit8_ff)
let leak_per_cap_ratio_16 = leak_decap16_pa / real(cap_16_ff) / kit_leak_per_ff
let leak_per_cap_ratio_32 = leak_decap32_pa / real(cap_32_ff) / kit_leak_per_ff

echo "cap_ratio_16 = $&cap_ratio_16"
echo "cap_ratio_32 = $&cap_ratio_32"
echo "leak_per_cap_ratio_16 = $&leak_per_cap_ratio_16"
echo "leak_per_cap_ratio_32 = $&leak_per_cap_ratio_32"
echo "cap_16_ff = $&cap_16_ff"
echo "cap_32_ff = $&cap_32_ff"
echo "cap_kit8_ff = $&cap_kit8_ff"
echo "leak_decap16_pa = $&leak_decap16_pa"
echo "leak_decap32_pa = $&leak_decap32_pa"
echo "leak_kit8_pa = $&leak_kit8_pa"
.endc
.end
