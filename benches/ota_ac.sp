amplifier closed-loop bandwidth against 1/(2 pi Rf Cf)
* One path of the block at the trim code held from 27 C, as in the loop-gain bench, with the
* outputs' breaks shorted. A copy of the network, its input held at VCM and one output driven,
* gives Rf and Cf of one side at the same code: 1/Re(Y) and Im(Y)/w at 100 kHz.
* The testbench stands in for the bias block: IBIAS draws the unit current, and VCM is the lower
* of VDD - VSG(pair replica) - 0.2 V and VDD - 0.15 V - VGS(switch replica) - 30 mV.

.param code=3 ibias=10u rsource=130
.param ipair={3*ibias}
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

* supply, bias and the corner's temperature
vsup vdd 0 {vdd}
ib ibias 0 {ibias}
btemp tcorner 0 v=temper
rtemp tcorner 0 1k

* VCM from a pair replica and a switch replica, the lower of the two levels through a smooth
* minimum 5 mV wide. With a plain min() one mismatch sample's gmin stepping overflowed the kit's
* resistor-body expression; with the smooth one no sample of 40 at tt did.
irp vdd vsg {ipair}
xrp 0 0 vsg vsg sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=4
isw vdd gsw 5.3u
xsw gsw gsw 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1
bvcm vcm 0 v=-5m * ln(exp(-({vdd} - v(vsg) - 0.2) / 5m) + exp(-({vdd} - 0.15 - v(gsw) - 0.03) / 5m))

* differential EMF of 1 V through 1 F and the source and switch resistance; as in the block,
* whose RF pins are AC-coupled, the inputs take their common mode from the outputs through Rf
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac 0.5 180
csp sp spc 1
csn sn snc 1
rsp spc mp {rsource}
rsn snc mn {rsource}

* feedback network and the held trim code
xnet mp mn inp inn rp rn 0 t0p t1p t2p t0n t1n t2n tia_network
rt0p t0p rp {1m + (1 - b0) * 1t}
rt1p t1p rp {1m + (1 - b1) * 1t}
rt2p t2p rp {1m + (1 - b2) * 1t}
rt0n t0n rn {1m + (1 - b0) * 1t}
rt1n t1n rn {1m + (1 - b1) * 1t}
rt2n t2n rn {1m + (1 - b2) * 1t}
clp rp 0 0.5p
cln rn 0 0.5p

* loop breaks
vzp rp outp dc 0 ac 0
vzn rn outn dc 0 ac 0
izp 0 rp dc 0 ac 0
izn 0 rn dc 0 ac 0

xdut vdd 0 vcm ibias inp inn outp outn rp rn ota


* copy of the network for Rf and Cf of the side fed from OUTN, apart from the path, because
* VCM is an ideal source
vdrv drv vcm dc 0 ac 1
vhold hold vcm dc 0
xrep vcm vcm hold vcm vcm drv 0 d0p d1p d2p d0n d1n d2n tia_network
rt0r d0n drv {1m + (1 - b0) * 1t}
rt1r d1n drv {1m + (1 - b1) * 1t}
rt2r d2n drv {1m + (1 - b2) * 1t}
rd0p d0p vcm 1m
rd1p d1p vcm 1m
rd2p d2p vcm 1m


.control
set num_threads=1
op
let tc = v(tcorner)
set tc = "$&tc"

* find the code nearest 0.99 MHz at 27 C
* The trim resistors are altered in place rather than through a reset. The kit's res_xhigh_po body
* falls in value at tens of volts, so the circuit has a spurious operating point with the inputs
* near 40 V; an operating point with an input or output more than 1.5 V from VCM, beyond
* either rail, stops the run.
set best = 0
set bestdev = 1e12
set try = 0
option temp=27
op
let outside = (abs(v(inp) - v(vcm)) gt 1.5) + (abs(v(inn) - v(vcm)) gt 1.5)
let outside = outside + (abs(v(outp) - v(vcm)) gt 1.5) + (abs(v(outn) - v(vcm)) gt 1.5)
if outside gt 0
  echo "Error: spurious operating point, an input or output more than 1.5 V from VCM"
  quit
end
while $try < 8
  let b0 = $try - 2 * floor($try / 2)
  let b1 = floor($try / 2) - 2 * floor($try / 4)
  let b2 = floor($try / 4)
  let r0 = 1e-3 + (1 - b0) * 1e12
  let r1 = 1e-3 + (1 - b1) * 1e12
  let r2 = 1e-3 + (1 - b2) * 1e12
  alter @rt0p[resistance] = $&r0
  alter @rt0n[resistance] = $&r0
  alter @rt1p[resistance] = $&r1
  alter @rt1n[resistance] = $&r1
  alter @rt2p[resistance] = $&r2
  alter @rt2n[resistance] = $&r2
  ac dec 50 1e4 1e8
  let h = db(v(rp) - v(rn))
  meas ac g0 find h at=1e4
  let target = g0 - 3.0103
  meas ac f3 when h=$&target fall=1
  let dev = abs(f3 - 0.99e6)
  let least = $bestdev
  if dev < least
    set bestdev = "$&dev"
    set best = $try
  end
  let next = $try + 1
  set try = "$&next"
end
echo "trim_code = $best"

* hold the code
let b0 = $best - 2 * floor($best / 2)
let b1 = floor($best / 2) - 2 * floor($best / 4)
let b2 = floor($best / 4)
let r0 = 1e-3 + (1 - b0) * 1e12
let r1 = 1e-3 + (1 - b1) * 1e12
let r2 = 1e-3 + (1 - b2) * 1e12
alter @rt0p[resistance] = $&r0
alter @rt0n[resistance] = $&r0
alter @rt1p[resistance] = $&r1
alter @rt1n[resistance] = $&r1
alter @rt2p[resistance] = $&r2
alter @rt2n[resistance] = $&r2
alter @rt0r[resistance] = $&r0
alter @rt1r[resistance] = $&r1
alter @rt2r[resistance] = $&r2

* closed loop at the corner's temperature
option temp=$tc
op
let outside = (abs(v(inp) - v(vcm)) gt 1.5) + (abs(v(inn) - v(vcm)) gt 1.5)
let outside = outside + (abs(v(outp) - v(vcm)) gt 1.5) + (abs(v(outn) - v(vcm)) gt 1.5)
if outside gt 0
  echo "Error: spurious operating point, an input or output more than 1.5 V from VCM"
  quit
end
ac dec 50 1e3 1e9
wrdata closed.txt v(rp)-v(rn)

* Rf and Cf of one side from the copy
ac lin 1 1e5 1e5
let y = i(vhold)
let rf = 1 / real(y)
let cf = imag(y) / (2 * pi * 1e5)
echo "rf_ohm = $&rf" > network.txt
echo "cf_farad = $&cf" >> network.txt
.endc
.end
