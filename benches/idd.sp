supply current, enable high and low
* The baseband cell, or the block once it exists, with the enable high and then low. off_ua is
* the leakage of every device with each bias line at its off rail.

vsup vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en vcm vg mip min mqp mqn bbip bbin bbqp bbqn baseband
cmip mip 0 1f
cmin min 0 1f
cmqp mqp 0 1f
cmqn mqn 0 1f
cbip bbip 0 0.5p
cbin bbin 0 0.5p
cbqp bbqp 0 0.5p
cbqn bbqn 0 0.5p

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
