bias operating point
* The baseband cell with the enable high: the bias with both amplifiers and their networks at the
* held trim code, so that the bias sees its real load. The mixer pins are left open, because the
* inputs take their common mode from the outputs through Rf.
* The operating point is the end of a power-up: EN rises at 0.2 us from the state with EN low, in
* which every line is clamped, and the figures are read at 10 us, when every start of bias_start
* has settled. A plain .op from a cold guess can land on a spurious point of the res_xhigh_po
* bodies (an input near 20 V) or overflow their expression, depending on the corner and sample.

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


.control
set num_threads=1
set width=400
save all @m.xdut.xai.xtail0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xai.xtail1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xai.xtail2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xaq.xtail0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xaq.xtail1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xaq.xtail2.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5n 10u 0 20n

* stop on the spurious point of the res_xhigh_po bodies, an input or output far from VCM
meas tran vcm_v find v(vcm) at=10u
let outside = 0
foreach node xdut.inip xdut.inin xdut.inqp xdut.inqn bbip bbin bbqp bbqn
  let away = abs(v($node) - v(vcm))
  meas tran away_end find away at=10u
  let outside = outside + (away_end gt 1.5)
end
if outside gt 0
  echo "Error: spurious operating point, an amplifier input or output more than 1.5 V from VCM"
  quit
end

* device margins at the last time point
show m : id vds vgs vdsat > devices.txt

* levels
meas tran vg_v find v(vg) at=10u
let room = v(vdd) - v(vg)
meas tran vg_room_v find room at=10u

* each amplifier's tail, the sum of its three units
let tail_i = 1e6 * abs(@m.xdut.xai.xtail0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xai.xtail1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xai.xtail2.msky130_fd_pr__pfet_01v8_lvt[id])
let tail_q = 1e6 * abs(@m.xdut.xaq.xtail0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xaq.xtail1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xaq.xtail2.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran tail_i_ua find tail_i at=10u
meas tran tail_q_ua find tail_q at=10u

* output common mode against VCM, I then Q under one name
let cm_i = 1000 * ((v(bbip) + v(bbin)) / 2 - v(vcm))
let cm_q = 1000 * ((v(bbqp) + v(bbqn)) / 2 - v(vcm))
meas tran cm_i_end find cm_i at=10u
meas tran cm_q_end find cm_q at=10u
echo "out_cm_error_mv = $&cm_i_end"
echo "out_cm_error_mv = $&cm_q_end"
let cm_worst = cm_i_end * (abs(cm_i_end) ge abs(cm_q_end)) + cm_q_end * (abs(cm_i_end) lt abs(cm_q_end))
echo "out_cm_worst_mv = $&cm_worst"
let supply = -1e6 * i(vsup)
meas tran supply_ua find supply at=10u
.endc
.end
