baseband supply current, enable high and low
* The baseband cell (the bias with both amplifiers and their networks at the held trim code) with
* the enable high and then low. off_ua is the leakage of every device with each bias line at its
* off rail. benches/idd.sp is the same bench on the block.

vsup vdd 0 {vdd}
ven en 0 pwl(0 0 0.2u 0 0.21u {vdd})
xdut vdd 0 en vcm vg mip min mqp mqn bbip bbin bbqp bbqn pre baseband
cmip mip 0 1f
cmin min 0 1f
cmqp mqp 0 1f
cmqn mqn 0 1f
cbip bbip 0 0.5p
cbin bbin 0 0.5p
cbqp bbqp 0 0.5p
cbqn bbqn 0 0.5p

* on_ua is read at the end of a power-up from EN low, as in bias_op, because a plain .op with EN
* high can land on a spurious point of the res_xhigh_po bodies. With EN low every line is clamped,
* and the plain .op is unique; it takes EN at its value at time 0.

.control
set num_threads=1
tran 5n 10u 0 20n
let supply = -1e6 * i(vsup)
meas tran on_ua find supply at=10u
meas tran on_vcm_v find v(vcm) at=10u
op
let off_ua = -1e6 * i(vsup)
echo "off_ua = $&off_ua"
.endc
.end
