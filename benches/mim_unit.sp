MiM unit capacitance and capacitor ratios
* Every top plate is driven in turn with 1 V of AC at 1 MHz while every other plate sits at AC
* ground through its own source. A capacitor is the imaginary part of its bottom-plate source's
* current over 2 pi f, so wiring from the driven plate to VSS does not count. Capacitances are
* printed in fF and ratio errors in percent. The dummies' VSS sits at ground.

.param freq=1meg

* two capacitors of 4 units, w = l = 1 um, each on its own top plate
vw1ta w1ta 0 dc 0 ac 0
vw1tb w1tb 0 dc 0 ac 0
vw1a w1a 0 0
vw1b w1b 0 0
x_w1 w1ta w1tb w1a w1b 0 mim_2x4_w1

* 1:4 pair on one top plate, w = l = 5 um
vw5t w5t 0 dc 0 ac 0
vw5a w5a 0 0
vw5b w5b 0 0
x_w5 w5t w5a w5b 0 mim_1to4_w5

* feedback sets of the block, w = l = 2.6 um: CF of 20 units and trim units of 2, 4 and 8
vtip tip 0 dc 0 ac 0
vtqp tqp 0 dc 0 ac 0
vtqn tqn 0 dc 0 ac 0
vtin tin 0 dc 0 ac 0
vcfip cfip 0 0
vt0ip t0ip 0 0
vt1ip t1ip 0 0
vt2ip t2ip 0 0
vcfqp cfqp 0 0
vt0qp t0qp 0 0
vt1qp t1qp 0 0
vt2qp t2qp 0 0
vcfqn cfqn 0 0
vt0qn t0qn 0 0
vt1qn t1qn 0 0
vt2qn t2qn 0 0
vcfin cfin 0 0
vt0in t0in 0 0
vt1in t1in 0 0
vt2in t2in 0 0
x_cf tip tqp tqn tin cfip t0ip t1ip t2ip cfqp t0qp t1qp t2qp cfqn t0qn t1qn t2qn
+ cfin t0in t1in t2in 0 mim_cf_w2p6

.control
let to_ff = 1e15 / (2 * pi * 1e6)

* 1 um pair, A then B
alter vw1ta acmag = 1
ac lin 1 1meg 1meg
let ca = to_ff * imag(i(vw1a))
set w1a = $&ca
alter vw1ta acmag = 0
alter vw1tb acmag = 1
ac lin 1 1meg 1meg
let cb = to_ff * imag(i(vw1b))
set w1b = $&cb
alter vw1tb acmag = 0
let unit = $w1a / 4
echo "cunit_w1 = $&unit"
let unit = $w1b / 4
echo "cunit_w1 = $&unit"
let ratio = 100 * ($w1b / $w1a - 1)
echo "ratio_2x4_w1 = $&ratio"

* 5 um pair, both on one top plate
alter vw5t acmag = 1
ac lin 1 1meg 1meg
let ca = to_ff * imag(i(vw5a))
let cb = to_ff * imag(i(vw5b))
alter vw5t acmag = 0
let unit = ca
echo "cunit_w5 = $&unit"
let unit = cb / 4
echo "cunit_w5 = $&unit"
let ratio = 100 * (cb / (4 * ca) - 1)
echo "ratio_1to4_w5 = $&ratio"

* feedback sets, one top plate at a time
alter vtip acmag = 1
ac lin 1 1meg 1meg
let cf = to_ff * imag(i(vcfip))
let t0 = to_ff * imag(i(vt0ip))
let t1 = to_ff * imag(i(vt1ip))
let t2 = to_ff * imag(i(vt2ip))
set cfip = $&cf
set t0ip = $&t0
alter vtip acmag = 0
let unit = cf / 20
echo "cunit_w2p6 = $&unit"
let unit = t0 / 2
echo "cunit_w2p6 = $&unit"
let unit = t1 / 4
echo "cunit_w2p6 = $&unit"
let unit = t2 / 8
echo "cunit_w2p6 = $&unit"

alter vtqp acmag = 1
ac lin 1 1meg 1meg
let cf = to_ff * imag(i(vcfqp))
let t0 = to_ff * imag(i(vt0qp))
let t1 = to_ff * imag(i(vt1qp))
let t2 = to_ff * imag(i(vt2qp))
set cfqp = $&cf
alter vtqp acmag = 0
let unit = cf / 20
echo "cunit_w2p6 = $&unit"
let unit = t0 / 2
echo "cunit_w2p6 = $&unit"
let unit = t1 / 4
echo "cunit_w2p6 = $&unit"
let unit = t2 / 8
echo "cunit_w2p6 = $&unit"

alter vtqn acmag = 1
ac lin 1 1meg 1meg
let cf = to_ff * imag(i(vcfqn))
let t0 = to_ff * imag(i(vt0qn))
let t1 = to_ff * imag(i(vt1qn))
let t2 = to_ff * imag(i(vt2qn))
alter vtqn acmag = 0
let unit = cf / 20
echo "cunit_w2p6 = $&unit"
let unit = t0 / 2
echo "cunit_w2p6 = $&unit"
let unit = t1 / 4
echo "cunit_w2p6 = $&unit"
let unit = t2 / 8
echo "cunit_w2p6 = $&unit"

alter vtin acmag = 1
ac lin 1 1meg 1meg
let cf = to_ff * imag(i(vcfin))
let t0 = to_ff * imag(i(vt0in))
let t1 = to_ff * imag(i(vt1in))
let t2 = to_ff * imag(i(vt2in))
alter vtin acmag = 0
let unit = cf / 20
echo "cunit_w2p6 = $&unit"
let unit = t0 / 2
echo "cunit_w2p6 = $&unit"
let unit = t1 / 4
echo "cunit_w2p6 = $&unit"
let unit = t2 / 8
echo "cunit_w2p6 = $&unit"

* fixed part of Q against I, and the least trim step against a tenth of the fixed part
let ratio = 100 * ($cfqp / $cfip - 1)
echo "ratio_cf_iq = $&ratio"
let ratio = 100 * (10 * $t0ip / $cfip - 1)
echo "ratio_cf_t0 = $&ratio"
.endc
.end
