amplifier operating point
* The amplifier inside one path's network, as in the loop-gain bench. The .op gives every
* device's VDS and VDSAT, the output common mode against VCM and the supply current of the
* amplifier alone (its own source, so the testbench's replicas are not counted).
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

vamp vdd vddamp dc 0
xdut vddamp 0 vcm ibias inp inn outp outn rp rn ota


.control
set num_threads=1
set width=400
* stop on the spurious operating point that the kit's res_xhigh_po bodies allow at tens of volts,
* with an input or output beyond either rail
op
let outside = (abs(v(inp) - v(vcm)) gt 1.5) + (abs(v(inn) - v(vcm)) gt 1.5)
let outside = outside + (abs(v(outp) - v(vcm)) gt 1.5) + (abs(v(outn) - v(vcm)) gt 1.5)
if outside gt 0
  echo "Error: spurious operating point, an input or output more than 1.5 V from VCM"
  quit
end
show m : id vds vgs vdsat > devices.txt
let cm_error = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let idd = 1e6 * i(vamp)
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
echo "out_cm_error_mv = $&cm_error"
echo "supply_ua = $&idd"
.endc
.end
