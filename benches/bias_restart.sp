bias restart after a disturbance of the reference
* With EN high from 0.2 us, the reference node D1 is held at VSS, at 0.3 V or at VDD for 200 ns
* from 3 us through a switch, and the supply current and VCM at 7.9 us are compared with their
* values at 2.9 us. A reference that stays at zero current after the release fails the row.

.param level=0
vsup vdd 0 {vdd}
ven en 0 dc 0 pulse(0 {vdd} 0.2u 10n 10n 1 2)
xdut vdd 0 en vcm vg mip min mqp mqn bbip bbin bbqp bbqn pre baseband
cmip mip 0 1f
cmin min 0 1f
cmqp mqp 0 1f
cmqn mqn 0 1f
cbip bbip 0 0.5p
cbin bbin 0 0.5p
cbqp bbqp 0 0.5p
cbqn bbqn 0 0.5p

* hold switch on D1, closed from 3 us to 3.2 us
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1t
vlevel held 0 {level}
vclose close 0 pwl(0 0 3u 0 3.001u 1 3.2u 1 3.201u 0)
skill xdut.xb.d1 held close 0 hold

.control
set num_threads=1
let worst = 0
foreach held 0 0.3 1.2
  alterparam level = $held
  reset
  tran 2n 8u 0 10n
  meas tran idd_before find i(vsup) at=2.9u
  meas tran idd_after find i(vsup) at=7.9u
  meas tran vcm_before find v(vcm) at=2.9u
  meas tran vcm_after find v(vcm) at=7.9u
  let supply_error = 100 * abs(idd_after / idd_before - 1)
  let vcm_error = 100 * abs(vcm_after / vcm_before - 1)
  echo "held at $held V: supply off by $&supply_error %, VCM off by $&vcm_error %"
  if supply_error gt worst
    let worst = supply_error
  end
  if vcm_error gt worst
    let worst = vcm_error
  end
  set worst_now = $&worst
end
echo "restart_error_pct = $worst_now"
.endc
.end
