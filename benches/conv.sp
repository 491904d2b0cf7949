block conversion with the LO running
* iq_mixer_tia at 915 MHz: each LO pin is driven through 2 pF by VDD/2 (1 + tanh(7.65 sin(2 pi f
* (t - t0)))), balanced, 50 % duty and 50 ps edges, the pins a quarter period apart with I leading
* Q. The RF tone at 915.2 MHz has 1 mV of EMF amplitude, split over 2 x 50 ohm, and reaches each RF
* pin through 10 pF; each output carries 0.5 pF. EN is high from the start, the trim code is
* handed over as .param code (from the ac bench's search at 27 C), and 2.5 us at a largest step of
* 19 ps are written for the post, which fits the IF from 0.8 us. 19 ps, not 20: at 20 ps the gain
* differed from a 10 ps run by 0.011 dB against the 0.01 dB that the convergence run allows, at
* 19 ps by 0.006 dB (doc/budget.md, Convergence run).

.param code=2 flo=915e6 frf=915.2e6 sharp=7.65
.options klu
* as in the static benches, straight to gmin stepping with the reference's nodes set, but without
* their 1 Tohm shunts: with KLU and the shunts the first time point at ff_cold did not converge
.option noopiter
.nodeset v(xdut.xb.d1)=0.55 v(xdut.xb.pg)=0.68 v(xdut.xb.pb)=0.67 v(xdut.vcm)=0.4 v(xdut.vg)=1.0

vsup vdd 0 {vdd}
ven en 0 {vdd}
bheld held 0 v={code}
rheld held 0 1k
btrim0 trim0 0 v={vdd * (code - 2 * floor(code / 2))}
btrim1 trim1 0 v={vdd * (floor(code / 2) - 2 * floor(code / 4))}
btrim2 trim2 0 v={vdd * floor(code / 4)}
* Every LO pin starts an eighth of a period past an edge, on a flat part of its waveform: at ff_cold
* the first time point failed with the I pins starting on their steepest edge.
bdip dip 0 v={vdd} / 2 * (1 + tanh({sharp} * sin(2 * pi * {flo} * (time + 0.125 / {flo}))))
bdin din 0 v={vdd} / 2 * (1 - tanh({sharp} * sin(2 * pi * {flo} * (time + 0.125 / {flo}))))
bdqp dqp 0 v={vdd} / 2 * (1 + tanh({sharp} * sin(2 * pi * {flo} * (time - 0.125 / {flo}))))
bdqn dqn 0 v={vdd} / 2 * (1 - tanh({sharp} * sin(2 * pi * {flo} * (time - 0.125 / {flo}))))
cdip dip loip 2p
cdin din loin 2p
cdqp dqp loqp 2p
cdqn dqn loqn 2p
vsp sp 0 dc 0 sin(0 0.5m {frf})
vsn sn 0 dc 0 sin(0 0.5m {frf} 0 0 180)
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
echo "trim_code = $&code" > code.txt
let supply = v(vdd)
let beyond = (v(bbip) lt -0.1) + (v(bbin) lt -0.1) + (v(bbqp) lt -0.1) + (v(bbqn) lt -0.1)
let beyond = beyond + (v(bbip) gt supply + 0.1) + (v(bbin) gt supply + 0.1)
let beyond = beyond + (v(bbqp) gt supply + 0.1) + (v(bbqn) gt supply + 0.1)
let beyond = beyond + (v(xdut.vcm) lt 0.05)
if beyond gt 0
  echo "Error: spurious operating point, an output beyond a rail or VCM at VSS"
  quit
end
tran 19p 2.5u 0 19p
wrdata conv.txt v(bbip)-v(bbin) v(bbqp)-v(bbqn)
* the cost of the run, which the post reads back from the log
rusage all
.endc
.end
