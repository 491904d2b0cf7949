switch quad on-resistance
* Each switch is measured in the state that turns it on: LOP high for A (RFP-BBP) and B (RFN-BBN),
* LON high for C (RFP-BBN) and D (RFN-BBP). The gate sits at VG + VDD/2 as in the static benches.
* The RF side is 5 mV above VCM and the BB side 5 mV below it, so each on-switch carries the
* current of its RF source alone.

.param vcm=0.3 vth=0.55 vg={vcm+vth}
.param von={vg+vdd/2} voff={vg-vdd/2} vstep=5m


* 10 um switches, LOP on
vp10a rp10a 0 {vcm+vstep}
vn10a rn10a 0 {vcm+vstep}
vbp10a bp10a 0 {vcm-vstep}
vbn10a bn10a 0 {vcm-vstep}
vlp10a lp10a 0 {von}
vln10a ln10a 0 {voff}
x10a rp10a rn10a lp10a ln10a bp10a bn10a 0 switch_quad_w10

* 10 um switches, LON on
vp10b rp10b 0 {vcm+vstep}
vn10b rn10b 0 {vcm+vstep}
vbp10b bp10b 0 {vcm-vstep}
vbn10b bn10b 0 {vcm-vstep}
vlp10b lp10b 0 {voff}
vln10b ln10b 0 {von}
x10b rp10b rn10b lp10b ln10b bp10b bn10b 0 switch_quad_w10

* 16 um switches, LOP on
vp16a rp16a 0 {vcm+vstep}
vn16a rn16a 0 {vcm+vstep}
vbp16a bp16a 0 {vcm-vstep}
vbn16a bn16a 0 {vcm-vstep}
vlp16a lp16a 0 {von}
vln16a ln16a 0 {voff}
x16a rp16a rn16a lp16a ln16a bp16a bn16a 0 switch_quad_w16

* 16 um switches, LON on
vp16b rp16b 0 {vcm+vstep}
vn16b rn16b 0 {vcm+vstep}
vbp16b bp16b 0 {vcm-vstep}
vbn16b bn16b 0 {vcm-vstep}
vlp16b lp16b 0 {voff}
vln16b ln16b 0 {von}
x16b rp16b rn16b lp16b ln16b bp16b bn16b 0 switch_quad_w16

* 24 um switches, LOP on
vp24a rp24a 0 {vcm+vstep}
vn24a rn24a 0 {vcm+vstep}
vbp24a bp24a 0 {vcm-vstep}
vbn24a bn24a 0 {vcm-vstep}
vlp24a lp24a 0 {von}
vln24a ln24a 0 {voff}
x24a rp24a rn24a lp24a ln24a bp24a bn24a 0 switch_quad_w24

* 24 um switches, LON on
vp24b rp24b 0 {vcm+vstep}
vn24b rn24b 0 {vcm+vstep}
vbp24b bp24b 0 {vcm-vstep}
vbn24b bn24b 0 {vcm-vstep}
vlp24b lp24b 0 {voff}
vln24b ln24b 0 {von}
x24b rp24b rn24b lp24b ln24b bp24b bn24b 0 switch_quad_w24

* 40 um switches, LOP on
vp40a rp40a 0 {vcm+vstep}
vn40a rn40a 0 {vcm+vstep}
vbp40a bp40a 0 {vcm-vstep}
vbn40a bn40a 0 {vcm-vstep}
vlp40a lp40a 0 {von}
vln40a ln40a 0 {voff}
x40a rp40a rn40a lp40a ln40a bp40a bn40a 0 switch_quad_w40

* 40 um switches, LON on
vp40b rp40b 0 {vcm+vstep}
vn40b rn40b 0 {vcm+vstep}
vbp40b bp40b 0 {vcm-vstep}
vbn40b bn40b 0 {vcm-vstep}
vlp40b lp40b 0 {voff}
vln40b ln40b 0 {von}
x40b rp40b rn40b lp40b ln40b bp40b bn40b 0 switch_quad_w40

.control
op

* current flows out of each RF source, so its branch current is negative
let drop = 10m
let a10 = -drop / i(vp10a)
let b10 = -drop / i(vn10a)
let c10 = -drop / i(vp10b)
let d10 = -drop / i(vn10b)
let a16 = -drop / i(vp16a)
let b16 = -drop / i(vn16a)
let c16 = -drop / i(vp16b)
let d16 = -drop / i(vn16b)
let a24 = -drop / i(vp24a)
let b24 = -drop / i(vn24a)
let c24 = -drop / i(vp24b)
let d24 = -drop / i(vn24b)
let a40 = -drop / i(vp40a)
let b40 = -drop / i(vn40a)
let c40 = -drop / i(vp40b)
let d40 = -drop / i(vn40b)
echo "ron_w10 = $&a10"
echo "ron_w10 = $&b10"
echo "ron_w10 = $&c10"
echo "ron_w10 = $&d10"
echo "ron_w16 = $&a16"
echo "ron_w16 = $&b16"
echo "ron_w16 = $&c16"
echo "ron_w16 = $&d16"
echo "ron_w24 = $&a24"
echo "ron_w24 = $&b24"
echo "ron_w24 = $&c24"
echo "ron_w24 = $&d24"
echo "ron_w40 = $&a40"
echo "ron_w40 = $&b40"
echo "ron_w40 = $&c40"
echo "ron_w40 = $&d40"
.endc
.end
