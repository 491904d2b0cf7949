res_xhigh_po unit resistance and interleaved ratio
* Each resistor of each array carries its own 0.1 V source from its A end to ground, with its B
* end and the ring at ground. The unit resistance is the resistor's voltage over its current,
* divided by its number of series units, in kohm. The ratio is the last resistor of the array
* against the first, 100 (R_last / R_1 - 1) in percent.
* Only an operating point is solved, because every res_xhigh_po body is a behavioural resistor
* that costs a full evaluation at each time point of a transient.

.param vdrive=0.1

* res_array_4x8_w0p69_l15p85
vrf1 rf1 0 {vdrive}
vrf2 rf2 0 {vdrive}
vrf3 rf3 0 {vdrive}
vrf4 rf4 0 {vdrive}
xrf rf1 0 rf2 0 rf3 0 rf4 0 0 res_array_4x8_w0p69_l15p85

* res_array_4x2_w5p73_l14
vrin1 rin1 0 {vdrive}
vrin2 rin2 0 {vdrive}
vrin3 rin3 0 {vdrive}
vrin4 rin4 0 {vdrive}
xrin rin1 0 rin2 0 rin3 0 rin4 0 0 res_array_4x2_w5p73_l14

* res_array_2x4_w0p69_l5
vs691 s691 0 {vdrive}
vs692 s692 0 {vdrive}
xs69 s691 0 s692 0 0 res_array_2x4_w0p69_l5

* res_array_2x4_w0p35_l4
vs351 s351 0 {vdrive}
vs352 s352 0 {vdrive}
xs35 s351 0 s352 0 0 res_array_2x4_w0p35_l4

* res_array_3x2_w1p41_l8
vs1411 s1411 0 {vdrive}
vs1412 s1412 0 {vdrive}
vs1413 s1413 0 {vdrive}
xs141 s1411 0 s1412 0 s1413 0 0 res_array_3x2_w1p41_l8

* res_array_2x2_w2p85_l6
vs2851 s2851 0 {vdrive}
vs2852 s2852 0 {vdrive}
xs285 s2851 0 s2852 0 0 res_array_2x2_w2p85_l6

.control
op

* current flows out of each source, so its branch current is negative
let urf1 = -v(rf1) / i(vrf1) / 8 / 1k
let urf2 = -v(rf2) / i(vrf2) / 8 / 1k
let urf3 = -v(rf3) / i(vrf3) / 8 / 1k
let urf4 = -v(rf4) / i(vrf4) / 8 / 1k
let qrf = 100 * (v(rf4) / i(vrf4) / (v(rf1) / i(vrf1)) - 1)
let urin1 = -v(rin1) / i(vrin1) / 2 / 1k
let urin2 = -v(rin2) / i(vrin2) / 2 / 1k
let urin3 = -v(rin3) / i(vrin3) / 2 / 1k
let urin4 = -v(rin4) / i(vrin4) / 2 / 1k
let qrin = 100 * (v(rin4) / i(vrin4) / (v(rin1) / i(vrin1)) - 1)
let us691 = -v(s691) / i(vs691) / 4 / 1k
let us692 = -v(s692) / i(vs692) / 4 / 1k
let qs69 = 100 * (v(s692) / i(vs692) / (v(s691) / i(vs691)) - 1)
let us351 = -v(s351) / i(vs351) / 4 / 1k
let us352 = -v(s352) / i(vs352) / 4 / 1k
let qs35 = 100 * (v(s352) / i(vs352) / (v(s351) / i(vs351)) - 1)
let us1411 = -v(s1411) / i(vs1411) / 2 / 1k
let us1412 = -v(s1412) / i(vs1412) / 2 / 1k
let us1413 = -v(s1413) / i(vs1413) / 2 / 1k
let qs141 = 100 * (v(s1413) / i(vs1413) / (v(s1411) / i(vs1411)) - 1)
let us2851 = -v(s2851) / i(vs2851) / 2 / 1k
let us2852 = -v(s2852) / i(vs2852) / 2 / 1k
let qs285 = 100 * (v(s2852) / i(vs2852) / (v(s2851) / i(vs2851)) - 1)
echo "unit_w0p69_l15p85 = $&urf1"
echo "unit_w0p69_l15p85 = $&urf2"
echo "unit_w0p69_l15p85 = $&urf3"
echo "unit_w0p69_l15p85 = $&urf4"
echo "ratio_w0p69_l15p85 = $&qrf"
echo "unit_w5p73_l14 = $&urin1"
echo "unit_w5p73_l14 = $&urin2"
echo "unit_w5p73_l14 = $&urin3"
echo "unit_w5p73_l14 = $&urin4"
echo "ratio_w5p73_l14 = $&qrin"
echo "unit_w0p69_l5 = $&us691"
echo "unit_w0p69_l5 = $&us692"
echo "ratio_w0p69_l5 = $&qs69"
echo "unit_w0p35_l4 = $&us351"
echo "unit_w0p35_l4 = $&us352"
echo "ratio_w0p35_l4 = $&qs35"
echo "unit_w1p41_l8 = $&us1411"
echo "unit_w1p41_l8 = $&us1412"
echo "unit_w1p41_l8 = $&us1413"
echo "ratio_w1p41_l8 = $&qs141"
echo "unit_w2p85_l6 = $&us2851"
echo "unit_w2p85_l6 = $&us2852"
echo "ratio_w2p85_l6 = $&qs285"
.endc
.end
