supply current of the block, enable high and low
* iq_mixer_tia in its static state: the LO pins AC-coupled through 2 pF to a driver held at 0 V, so
* that they rest at VG through R_b and every switch sits at its threshold, the RF pins AC-coupled
* through 10 pF, 0.5 pF on each output, and trim code 2. on_ua is read at the end of a power-up
* from EN low, as in bias_op, because a plain .op with EN high can land on a spurious point of the
* res_xhigh_po bodies. With EN low every line is clamped, and the plain .op is unique; it takes EN
* at its value at time 0. off_ua is the leakage of every device with each bias line at its off rail.

vsup vdd 0 {vdd}
ven en 0 pwl(0 0 0.2u 0 0.21u {vdd})
vtrim0 trim0 0 0
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 0
clip loip 0 2p
clin loin 0 2p
clqp loqp 0 2p
clqn loqn 0 2p
crfp rfp 0 10p
crfn rfn 0 10p
xdut vdd 0 en rfp rfn loip loin loqp loqn trim0 trim1 trim2 bbip bbin bbqp bbqn iq_mixer_tia
cbip bbip 0 0.5p
cbin bbin 0 0.5p
cbqp bbqp 0 0.5p
cbqn bbqn 0 0.5p

.control
set num_threads=1
tran 5n 10u 0 20n
let supply = -1e6 * i(vsup)
meas tran on_ua find supply at=10u
op
let off_ua = -1e6 * i(vsup)
echo "off_ua = $&off_ua"
.endc
.end
