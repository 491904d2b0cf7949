block input-referred noise, switches static
* iq_mixer_tia in the static state of the ac bench (LOIP and LOQP high), run by the command bench
* surfbaseband.measure.noise on a netlist whose res_xhigh_po instances are linear resistors of the
* kit's values, with the code that the ac bench's search finds at 27 C handed over as .param code.
* One differential source of 1 V drives the RF pins through 1 F and 50 ohm on each side; its
* negative end is held by 1 Gohm. .noise from 100 Hz to 10 MHz at 20 points per decade refers the
* I path's output noise to that source, and the post fits S = B + A/f from 1 kHz to 1 MHz.

.param code=2
* as in the ac bench: straight to gmin stepping, 1 Tohm shunts, the reference's nodes set
.option noopiter rshunt=1e12
.nodeset v(xdut.xb.d1)=0.55 v(xdut.xb.pg)=0.68 v(xdut.xb.pb)=0.67 v(xdut.vcm)=0.4 v(xdut.vg)=1.0

vsup vdd 0 {vdd}
ven en 0 {vdd}
bheld held 0 v={code}
rheld held 0 1k
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vloip loip 0 0.9
vloin loin 0 0.9
vloqp loqp 0 0.9
vloqn loqn 0 0.9
vin sp sn dc 0 ac 1
rhold sn 0 1g
csp sp spc 1
csn sn snc 1
rsp spc rfp 50
rsn snc rfn 50
* 10 Mohm from each RF pin to VCM gives the RF net a DC level, which the operating point needs
* since the amplifier inputs have no switch to VCM
bvref vref 0 v=v(xdut.vcm)
rdcp rfp vref 10meg
rdcn rfn vref 10meg
xdut vdd 0 en rfp rfn loip loin loqp loqn trim0 trim1 trim2 bbip bbin bbqp bbqn iq_mixer_tia
cbip bbip 0 0.5p
cbin bbin 0 0.5p
cbqp bbqp 0 0.5p
cbqn bbqn 0 0.5p

.control
set num_threads=1
op
let supply = v(vdd)
set vsupply = "$&supply"
let vg = v(xdut.vg)
let high = vg + supply / 2
let low = vg - supply / 2
alter vloip dc = $&high
alter vloqp dc = $&high
alter vloin dc = $&low
alter vloqn dc = $&low
let code = v(held)
let t0 = supply * (code - 2 * floor(code / 2))
let t1 = supply * (floor(code / 2) - 2 * floor(code / 4))
let t2 = supply * floor(code / 4)
alter vtrim0 dc = $&t0
alter vtrim1 dc = $&t1
alter vtrim2 dc = $&t2
echo "trim_code = $&code"
op
let beyond = (v(bbip) lt -0.1) + (v(bbin) lt -0.1) + (v(bbqp) lt -0.1) + (v(bbqn) lt -0.1)
let beyond = beyond + (v(bbip) gt $vsupply + 0.1) + (v(bbin) gt $vsupply + 0.1)
let beyond = beyond + (v(bbqp) gt $vsupply + 0.1) + (v(bbqn) gt $vsupply + 0.1)
let beyond = beyond + (v(xdut.vcm) lt 0.05)
if beyond gt 0
  echo "Error: spurious operating point, an output beyond a rail or VCM at VSS"
  quit
end
noise v(bbip, bbin) vin dec 20 100 10meg
* the spectral densities are the plot before the integrated noise
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
