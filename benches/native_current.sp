native device current at zero gate voltage
* Gate, source and ring sit at ground and the drain at 0.6 V, the injector's bias at start-up.
* The figure is the drain current per um of drawn width, in uA/um.

.param vds=0.6

vd2 d2 0 {vds}
x2 d2 0 0 0 mos_native_w2_l0p5

vd5 d5 0 {vds}
x5 d5 0 0 0 mos_native_w5_l0p5

.control
op

* current flows out of each drain source, so its branch current is negative
let current_w2 = -i(vd2) / 2 * 1e6
let current_w5 = -i(vd5) / 5 * 1e6
echo "current_w2 = $&current_w2"
echo "current_w5 = $&current_w5"
.endc
.end
