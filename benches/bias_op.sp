bias operating point
* The baseband cell with the enable high: the bias with both amplifiers and their networks at the
* held trim code, so that the bias sees its real load. The mixer pins are left open, because the
* inputs take their common mode from the outputs through Rf.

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
set width=400
op

* stop on the spurious operating point of the res_xhigh_po bodies at tens of volts
let outside = (abs(v(bbip) - v(vcm)) gt 1.5) + (abs(v(bbin) - v(vcm)) gt 1.5)
let outside = outside + (abs(v(bbqp) - v(vcm)) gt 1.5) + (abs(v(bbqn) - v(vcm)) gt 1.5)
let outside = outside + (abs(v(xdut.inip) - v(vcm)) gt 1.5) + (abs(v(xdut.inin) - v(vcm)) gt 1.5)
let outside = outside + (abs(v(xdut.inqp) - v(vcm)) gt 1.5) + (abs(v(xdut.inqn) - v(vcm)) gt 1.5)
if outside gt 0
  echo "Error: spurious operating point, an amplifier input or output more than 1.5 V from VCM"
  quit
end
show m : id vds vgs vdsat > devices.txt

* levels
let vcm_v = v(vcm)
let vg_v = v(vg)
let vg_room_v = v(vdd) - v(vg)
echo "vcm_v = $&vcm_v"
echo "vg_v = $&vg_v"
echo "vg_room_v = $&vg_room_v"

* each amplifier's tail, the sum of its three units
let tail_i = @m.xdut.xai.xtail0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xai.xtail1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xai.xtail2.msky130_fd_pr__pfet_01v8_lvt[id]
let tail_q = @m.xdut.xaq.xtail0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xaq.xtail1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xaq.xtail2.msky130_fd_pr__pfet_01v8_lvt[id]
let tail_i_ua = 1e6 * abs(tail_i)
let tail_q_ua = 1e6 * abs(tail_q)
echo "tail_i_ua = $&tail_i_ua"
echo "tail_q_ua = $&tail_q_ua"

* output common mode against VCM, I then Q under one name
let cm_i = 1000 * ((v(bbip) + v(bbin)) / 2 - v(vcm))
let cm_q = 1000 * ((v(bbqp) + v(bbqn)) / 2 - v(vcm))
echo "out_cm_error_mv = $&cm_i"
echo "out_cm_error_mv = $&cm_q"
let cm_worst = cm_i * (abs(cm_i) ge abs(cm_q)) + cm_q * (abs(cm_i) lt abs(cm_q))
echo "out_cm_worst_mv = $&cm_worst"
let supply_ua = -1e6 * i(vsup)
echo "supply_ua = $&supply_ua"
.endc
.end
