bias start-up boost
* EN rises at 0.2 us. VG drives 100 pF, so that the VG follower's boost shows what it can source
* rather than what a light load takes. The VCM boost is the drain current of the precharge
* follower, which charges PC and everything held on it.
* shot_us is the time from EN crossing VDD/2 until the one shot (PRE) falls through VDD/2.

vsup vdd 0 {vdd}
ven en 0 dc 0 pulse(0 {vdd} 0.2u 10n 10n 1 2)
xdut vdd 0 en vcm vg mip min mqp mqn bbip bbin bbqp bbqn pre baseband
cvg vg 0 100p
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
save all @m.xdut.xb.xswbv.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xb.xvfo.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xb.xbopc.msky130_fd_pr__nfet_01v8_lvt[id]
tran 1n 2u 0 5n
meas tran en_at when v(en) = {vdd / 2} rise = 1
meas tran shot_end when v(pre) = {vdd / 2} fall = 1
let shot_us = 1e6 * (shot_end - en_at)
echo "shot_us = $&shot_us"

* boost currents, the VG follower's output devices and the precharge follower
let boost_vg = 1e6 * abs(@m.xdut.xb.xswbv.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xb.xvfo.msky130_fd_pr__pfet_01v8_lvt[id])
let boost_vcm = 1e6 * abs(@m.xdut.xb.xbopc.msky130_fd_pr__nfet_01v8_lvt[id])
meas tran boost_vg_ua max boost_vg
meas tran boost_vcm_ua max boost_vcm
.endc
.end
