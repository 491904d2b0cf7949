bias start-up
* EN rises at 0.2 us with no LO and no RF, and VG carries the block's R_b and LO coupling. The reference values come from an operating point with
* EN high. Besides the plain start, VCM or VG is held at VDD or at VSS through a switch until
* 0.19 us, so that every start must reach the same operating point.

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

* Skip the plain Newton start of the operating point and start the amplifiers' inputs and
* outputs near VCM: from a cold guess the res_xhigh_po bodies can reach voltages where the kit's
* body expression overflows, or an input can settle near 20 V on the bodies' spurious point.
.option noopiter
.nodeset v(xdut.inip)=0.35 v(xdut.inin)=0.35 v(xdut.inqp)=0.35 v(xdut.inqn)=0.35
.nodeset v(bbip)=0.35 v(bbin)=0.35 v(bbqp)=0.35 v(bbqn)=0.35

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=7

* reference, EN high from the start
op
let cmi = (v(bbip) + v(bbin)) / 2
let cmq = (v(bbqp) + v(bbqn)) / 2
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
