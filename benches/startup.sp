block start-up, the short form with its reference
* iq_mixer_tia with the LO of the conv bench at 91.5 MHz (the same expression, so its edges scale
* with the period) and a largest step of 200 ps. The RF tone sits exactly at the LO frequency at 45
* degrees, so that both outputs settle to DC. The reference run has EN high from the start and
* lasts 2 us; its final values are the means over its last ten LO periods. The start-up run has
* EN low until 0.2 us and lasts 5.5 us. The code is handed over as .param code, from the ac bench's
* search at 27 C. The post averages each output over one LO period at each point and gives
* settle_us, the last time after EN crosses VDD/2 at which either differential output is more than
* 1 % from its final value or either output common mode more than 1 % of VCM from its own.

.param code=2 flo=91.5e6 sharp=7.65
.options klu
* as in the static benches, straight to gmin stepping with the reference's nodes set, but without
* their 1 Tohm shunts: with KLU and the shunts the first time point at ff_cold did not converge
.option noopiter
.nodeset v(xdut.xb.d1)=0.55 v(xdut.xb.pg)=0.68 v(xdut.xb.pb)=0.67 v(xdut.vcm)=0.4 v(xdut.vg)=1.0

vsup vdd 0 {vdd}
* EN: high from the start while sel is 1 (the reference), the step at 0.2 us while it is 0
vsel sel 0 1
vstep step 0 pwl(0 0 0.2u 0 0.21u {vdd})
ben en 0 v=v(sel) * {vdd} + (1 - v(sel)) * v(step)
bheld held 0 v={code}
rheld held 0 1k
btrim0 trim0 0 v={vdd * (code - 2 * floor(code / 2))}
btrim1 trim1 0 v={vdd * (floor(code / 2) - 2 * floor(code / 4))}
btrim2 trim2 0 v={vdd * floor(code / 4)}
bdip dip 0 v={vdd} / 2 * (1 + tanh({sharp} * sin(2 * pi * {flo} * time)))
bdin din 0 v={vdd} / 2 * (1 - tanh({sharp} * sin(2 * pi * {flo} * time)))
bdqp dqp 0 v={vdd} / 2 * (1 + tanh({sharp} * sin(2 * pi * {flo} * (time - 0.25 / {flo}))))
bdqn dqn 0 v={vdd} / 2 * (1 - tanh({sharp} * sin(2 * pi * {flo} * (time - 0.25 / {flo}))))
cdip dip loip 2p
cdin din loin 2p
cdqp dqp loqp 2p
cdqn dqn loqn 2p
vsp sp 0 dc 0 sin(0 0.5m {flo} 0 0 45)
vsn sn 0 dc 0 sin(0 0.5m {flo} 0 0 225)
rsp sp spr 50
rsn sn snr 50
crfp spr rfp 10p
crfn snr rfn 10p
xdut vdd 0 en rfp rfn loip loin loqp loqn trim0 trim1 trim2 bbip bbin bbqp bbqn iq_mixer_tia
cbip bbip 0 0.5p
cbin bbin 0 0.5p
cbqp bbqp 0 0.5p
cbqn bbqn 0 0.5p

.control
set num_threads=1
op
let code = v(held)
echo "trim_code = $&code"
let supply = v(vdd)
let beyond = (v(bbip) lt -0.1) + (v(bbin) lt -0.1) + (v(bbqp) lt -0.1) + (v(bbqn) lt -0.1)
let beyond = beyond + (v(bbip) gt supply + 0.1) + (v(bbin) gt supply + 0.1)
let beyond = beyond + (v(bbqp) gt supply + 0.1) + (v(bbqn) gt supply + 0.1)
let beyond = beyond + (v(xdut.vcm) lt 0.05)
if beyond gt 0
  echo "Error: spurious operating point, an output beyond a rail or VCM at VSS"
  quit
end
tran 200p 2u 0 200p
wrdata reference.txt v(bbip)-v(bbin) v(bbqp)-v(bbqn) (v(bbip)+v(bbin))/2 (v(bbqp)+v(bbqn))/2 v(xdut.vcm) v(en)
alter vsel dc = 0
tran 200p 5.5u 0 200p
wrdata start.txt v(bbip)-v(bbin) v(bbqp)-v(bbqn) (v(bbip)+v(bbin))/2 (v(bbqp)+v(bbqn))/2 v(xdut.vcm) v(en)
* the cost of the run, which the post reads back from the log
rusage all
.endc
.end
