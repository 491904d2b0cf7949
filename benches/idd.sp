supply current, enable high and low
* The baseband cell, or the block once it exists, with the enable high and then low. off_ua is
* the leakage of every device with each bias line at its off rail.

vsup vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en vcm vg mip min mqp mqn bbip bbin bbqp bbqn pre baseband
cmip mip 0 1f
cmin min 0 1f
cmqp mqp 0 1f
cmqn mqn 0 1f
cbip bbip 0 0.5p
cbin bbin 0 0.5p
cbqp bbqp 0 0.5p
cbqn bbqn 0 0.5p

* Skip the plain Newton start of the operating point and start the amplifiers' inputs and
* outputs near VCM: from a cold guess the res_xhigh_po bodies can reach voltages where the kit's
* body expression overflows, or an input can settle near 20 V on the bodies' spurious point.
.option noopiter
.nodeset v(xdut.inip)=0.35 v(xdut.inin)=0.35 v(xdut.inqp)=0.35 v(xdut.inqn)=0.35
.nodeset v(bbip)=0.35 v(bbin)=0.35 v(bbqp)=0.35 v(bbqn)=0.35

.control
set num_threads=1
op
let on_ua = -1e6 * i(vsup)
let on_vcm = v(vcm)
echo "on_ua = $&on_ua"
echo "on_vcm_v = $&on_vcm"
alter ven dc = 0
op
let off_ua = -1e6 * i(vsup)
echo "off_ua = $&off_ua"
.endc
.end
