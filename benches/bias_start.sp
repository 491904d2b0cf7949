bias start-up
* EN rises at 0.2 us with no LO and no RF, and VG carries the block's R_b and LO coupling.
* Besides the plain start, VCM or VG is held at VDD or at VSS through a switch until 0.19 us, so
* that every start must reach the same operating point. The reference values come from a separate
* run of 40 us, read at its end, which is 16 time constants of the slowest node (C_in through Rf)
* past the start. A plain .op with EN high is not used, because it can land on the zero-current
* state or on a spurious point of the res_xhigh_po bodies (at sf_cold it gave VCM = 0).

.param force_vcm=0 vcm_high=0 force_vg=0 vg_high=0
.param en_at=0.2u en_edge=10n

vsup vdd 0 {vdd}
ven en 0 dc {vdd} pulse(0 {vdd} {en_at} {en_edge} {en_edge} 1 2)
xdut vdd 0 en vcm vg mip min mqp mqn bbip bbin bbqp bbqn pre baseband
cmip mip 0 1f
cmin min 0 1f
cmqp mqp 0 1f
cmqn mqn 0 1f
cbip bbip 0 0.5p
cbin bbin 0 0.5p
cbqp bbqp 0 0.5p
cbqn bbqn 0 0.5p

* the block's load on VG: R_b to each switch gate, whose LO pin the driver couples through 2 pF
rlo1 vg lo1 33k
rlo2 vg lo2 33k
rlo3 vg lo3 33k
rlo4 vg lo4 33k
clo1 lo1 0 2p
clo2 lo2 0 2p
clo3 lo3 0 2p
clo4 lo4 0 2p

* hold switches, closed until 0.19 us in the cases that use them
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1t
vlcm lcm 0 {vcm_high * vdd}
vccm ccm 0 pwl(0 {force_vcm} 0.19u {force_vcm} 0.191u 0)
scm vcm lcm ccm 0 hold
vlvg lvg 0 {vg_high * vdd}
vcvg cvg 0 pwl(0 {force_vg} 0.19u {force_vg} 0.191u 0)
svg vg lvg cvg 0 hold


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=7

* reference, the settled end of a long plain start
tran 5n 40u 0 50n
let cm_i = (v(bbip) + v(bbin)) / 2
let cm_q = (v(bbqp) + v(bbqn)) / 2
meas tran vcm_end find v(vcm) at=40u
meas tran vg_end find v(vg) at=40u
meas tran cmi_end find cm_i at=40u
meas tran cmq_end find cm_q at=40u
set reference_vcm = $&vcm_end
set reference_vg = $&vg_end
set reference_cmi = $&cmi_end
set reference_cmq = $&cmq_end
setplot new
let vcm = $reference_vcm
let vg = $reference_vg
let cmi = $reference_cmi
let cmq = $reference_cmq
let en_s = 0.2e-6 + 0.5 * 10e-9
print vcm vg cmi cmq en_s > reference.txt

* start en
alterparam force_vcm = 0
alterparam vcm_high = 0
alterparam force_vg = 0
alterparam vg_high = 0
reset
tran 1n 20u 0 10n
let cmi = (v(bbip) + v(bbin)) / 2
let cmq = (v(bbqp) + v(bbqn)) / 2
wrdata start_en.txt v(vcm) v(vg) cmi cmq
echo "ran start en"

* start vcm_high
alterparam force_vcm = 1
alterparam vcm_high = 1
alterparam force_vg = 0
alterparam vg_high = 0
reset
tran 1n 20u 0 10n
let cmi = (v(bbip) + v(bbin)) / 2
let cmq = (v(bbqp) + v(bbqn)) / 2
wrdata start_vcm_high.txt v(vcm) v(vg) cmi cmq
echo "ran start vcm_high"

* start vcm_low
alterparam force_vcm = 1
alterparam vcm_high = 0
alterparam force_vg = 0
alterparam vg_high = 0
reset
tran 1n 20u 0 10n
let cmi = (v(bbip) + v(bbin)) / 2
let cmq = (v(bbqp) + v(bbqn)) / 2
wrdata start_vcm_low.txt v(vcm) v(vg) cmi cmq
echo "ran start vcm_low"

* start vg_high
alterparam force_vcm = 0
alterparam vcm_high = 0
alterparam force_vg = 1
alterparam vg_high = 1
reset
tran 1n 20u 0 10n
let cmi = (v(bbip) + v(bbin)) / 2
let cmq = (v(bbqp) + v(bbqn)) / 2
wrdata start_vg_high.txt v(vcm) v(vg) cmi cmq
echo "ran start vg_high"

* start vg_low
alterparam force_vcm = 0
alterparam vcm_high = 0
alterparam force_vg = 1
alterparam vg_high = 0
reset
tran 1n 20u 0 10n
let cmi = (v(bbip) + v(bbin)) / 2
let cmq = (v(bbqp) + v(bbqn)) / 2
wrdata start_vg_low.txt v(vcm) v(vg) cmi cmq
echo "ran start vg_low"
.endc
.end
