block I/Q gain mismatch at 200 kHz in both static switch states
* The random part of the I/Q gain mismatch without a transient. iq_mixer_tia in its static
* states: the on-gates at v(VG) + VDD/2 and the off-gates at v(VG) - VDD/2, read from a first .op,
* first with LOIP and LOQP high and then with LOIN and LOQN high. The differential EMF of 1 V reaches the RF pins through 1 F and 50 ohm on each side, in
* place of the driver's 10 pF, so that the static response reaches down to 10 kHz; each output
* carries 0.5 pF, and a 10 Mohm from each RF pin to VCM gives the RF net a DC level. The code is
* the sizing's code at tt, .param code. Each path's differential gain at 200 kHz is averaged over
* the two states, and iq_gain_db is the I gain less the Q gain, in dB.

.param code=2 room=0.5
bheld held 0 v={code}
rheld held 0 1k
broom roomset 0 v={room}
rroom roomset 0 1k

* Every operating point goes straight to gmin stepping, and every node has 1 Tohm to ground. The
* kit's res_xhigh_po body turns negative at about a hundred volts across it, so the circuit has a
* spurious solution in which the nodes between the series units of Rf and R_in sit at 1e9 to 1e10
* V, each carrying the body current into its 1 Tohm shunt, with the amplifier inputs and outputs
* near or beyond the rails; without the shunts the first iteration overflowed the expression.
.option noopiter rshunt=1e12
* The reference's nodes start from their enabled levels at tt, away from its zero-current state,
* which a mismatch sample's operating point also reached without them. The names are the bias
* netlist's (surfbaseband.block.bias): D1, the PG line and the PB line.
.nodeset v(xdut.xb.d1)=0.55 v(xdut.xb.pg)=0.68 v(xdut.xb.pb)=0.67 v(xdut.vcm)=0.4 v(xdut.vg)=1.0

vsup vdd 0 {vdd}
ven en 0 {vdd}
btemp tcorner 0 v=temper
rtemp tcorner 0 1k
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vloip loip 0 0.9
vloin loin 0 0.9
vloqp loqp 0 0.9
vloqn loqn 0 0.9
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
csp sp spc 1
csn sn snc 1
rsp spc rfp 50
rsn snc rfn 50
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
let code = v(held)
set code = "$&code"
let room = v(roomset)
set room = "$&room"

* the LO levels from the first operating point
let vg = v(xdut.vg)
let high = vg + supply / 2
let low = vg - supply / 2
set vhigh = "$&high"
set vlow = "$&low"

* the held code
let t0 = supply * ($code - 2 * floor($code / 2))
let t1 = supply * (floor($code / 2) - 2 * floor($code / 4))
let t2 = supply * floor($code / 4)
alter vtrim0 dc = $&t0
alter vtrim1 dc = $&t1
alter vtrim2 dc = $&t2
echo "trim_code = $code"

* each state: an operating point that must lie inside the rails with VCM above VSS, and the
* gain of each path at 200 kHz
set state = 1
while $state < 3
  if $state = 1
    alter vloip dc = $vhigh
    alter vloqp dc = $vhigh
    alter vloin dc = $vlow
    alter vloqn dc = $vlow
  else
    alter vloip dc = $vlow
    alter vloqp dc = $vlow
    alter vloin dc = $vhigh
    alter vloqn dc = $vhigh
  end
  * an operating point with every output inside the rails, VCM above VSS and every amplifier input
  * and output within .param room of VCM (0.5 V, some ten times a sample's static offset), because
  * a spurious solution once left the outputs inside the rails with one input at 19 V; where it
  * does not, the same point from a fixed list of starts: a plain Newton start, gmin stepping with gmin at 1e-10
  * and at 1e-13 S, and source stepping alone, which raises every source from zero as a power-up
  * does. Which start lands where also depends on the solutions before it. In samples at ss_cold
  * every gmin stepping ended on the spurious solution and source stepping did not
  set tries = 0
  set sane = 0
  while $tries < 5
    if $tries = 1
      option noopiter=0
    end
    if $tries = 2
      option noopiter=1 gmin=1e-10
    end
    if $tries = 3
      option gmin=1e-13
    end
    if $tries = 4
      option gmin=1e-12 gminsteps=0
    end
    op
    let beyond = (v(bbip) lt -0.1) + (v(bbin) lt -0.1) + (v(bbqp) lt -0.1) + (v(bbqn) lt -0.1)
    let beyond = beyond + (v(bbip) gt $vsupply + 0.1) + (v(bbin) gt $vsupply + 0.1)
    let beyond = beyond + (v(bbqp) gt $vsupply + 0.1) + (v(bbqn) gt $vsupply + 0.1)
    let beyond = beyond + (v(xdut.vcm) lt 0.05)
    let far = vector(8)
    let far[0] = abs(v(bbip) - v(xdut.vcm))
    let far[1] = abs(v(bbin) - v(xdut.vcm))
    let far[2] = abs(v(bbqp) - v(xdut.vcm))
    let far[3] = abs(v(bbqn) - v(xdut.vcm))
    let far[4] = abs(v(xdut.inip) - v(xdut.vcm))
    let far[5] = abs(v(xdut.inin) - v(xdut.vcm))
    let far[6] = abs(v(xdut.inqp) - v(xdut.vcm))
    let far[7] = abs(v(xdut.inqn) - v(xdut.vcm))
    let farthest = vecmax(far)
    echo "state $state, try $tries: farthest input or output $&farthest V from VCM"
    let beyond = beyond + (farthest gt $room)
    if beyond = 0
      set sane = 1
      set tries = 5
    else
      echo "state $state: spurious operating point at try $tries"
      let nexttry = $tries + 1
      set tries = "$&nexttry"
    end
  end
  if $sane = 0
    echo "Error: spurious operating point in state $state at every start tried"
    quit
  end
  ac lin 1 200e3 200e3
  let gi = abs(v(bbip) - v(bbin))
  let gq = abs(v(bbqp) - v(bbqn))
  set gi$state = "$&gi"
  set gq$state = "$&gq"
  option noopiter=1 gmin=1e-12 gminsteps=1
  let next = $state + 1
  set state = "$&next"
end
let gain_i = 20 * log10(($gi1 + $gi2) / 2)
let gain_q = 20 * log10(($gq1 + $gq2) / 2)
let iq = gain_i - gain_q
let states_i = 20 * log10($gi1 / $gi2)
echo "gain_i_db = $&gain_i"
echo "gain_q_db = $&gain_q"
echo "iq_gain_db = $&iq"
echo "i_states_db = $&states_i"
.endc
.end
