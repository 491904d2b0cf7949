block bandwidth with the trim search
* iq_mixer_tia in its static state: each quad's on-gates at v(VG) + VDD/2 and its off-gates at
* v(VG) - VDD/2, read from a first .op, so that LOIP and LOQP are high and both paths see the RF
* input. The differential EMF of 1 V reaches the RF pins through 1 F and 50 ohm on each side, in
* place of the driver's 10 pF, so that the static response reaches down to 10 kHz; each output
* carries 0.5 pF. The code nearest 0.99 MHz at 27 C, with the corner's process, R and C, is held
* at the corner's temperature, where the response of each path is written for the post script.
* A code of 0 to 7 handed over as .param code skips the search and is held as it is: the ac_tempco
* bench finds the code on the netlist at 27 C and holds it on the netlist filtered for the corner.
* The search walks from .param start, a first guess that sets only how many codes it tries.

.param code=-1 start=3 room=0.5
bheld held 0 v={code}
rheld held 0 1k
broom roomset 0 v={room}
rroom roomset 0 1k
bstart started 0 v={start}
rstarted started 0 1k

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
let tc = v(tcorner)
set tc = "$&tc"
let supply = v(vdd)
set vsupply = "$&supply"
let room = v(roomset)
set room = "$&room"

* the LO levels from the first operating point
let vg = v(xdut.vg)
let high = vg + supply / 2
let low = vg - supply / 2
alter vloip dc = $&high
alter vloqp dc = $&high
alter vloin dc = $&low
alter vloqn dc = $&low

* the code nearest 0.99 MHz at 27 C, from the I path
* The bandwidth falls as the code rises, so the walk goes up from the first guess while the
* bandwidth lies above 0.99 MHz and down while it lies below, and stops once the target lies
* between the last two codes or an end is reached; the nearer of those two is the nearest of all
* eight. Every operating point after a change of code costs gmin and source stepping, so the walk
* takes two or three codes where a sweep of all eight took eight.
set best = 0
set bestdev = 1e12
let first = floor(v(started) + 0.5)
let first = first * (first ge 0) * (first le 7) + 7 * (first gt 7)
set try = "$&first"
set step = 0
set walking = 1
let given = v(held)
if given ge 0
  set best = "$&given"
  set walking = 0
end
option temp=27
while $walking = 1
  let t0 = $vsupply * ($try - 2 * floor($try / 2))
  let t1 = $vsupply * (floor($try / 2) - 2 * floor($try / 4))
  let t2 = $vsupply * floor($try / 4)
  alter vtrim0 dc = $&t0
  alter vtrim1 dc = $&t1
  alter vtrim2 dc = $&t2
  * an operating point inside the rails, with every amplifier input and output within .param
  * room of VCM as in the mismatch bench, and a live path; where either fails, the same point
  * from the mismatch bench's fixed list: a plain Newton start, gmin stepping with gmin at 1e-10
  * and at 1e-13 S, and source stepping alone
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
    echo "code $try, try $tries: farthest input or output $&farthest V from VCM"
    let beyond = beyond + (farthest gt $room)
    if beyond = 0
      ac dec 50 1e4 1e8
      let h = db(v(bbip) - v(bbin))
      meas ac g0 find h at=1e4
      if g0 ge 20
        set sane = 1
        set tries = 5
      end
    end
    if $sane = 0
      echo "code $try: spurious or dead operating point at try $tries"
      let nexttry = $tries + 1
      set tries = "$&nexttry"
    end
  end
  option noopiter=1 gmin=1e-12 gminsteps=1
  if $sane = 0
    echo "Error: spurious or dead operating point at code $try at every start tried"
    quit
  end
  let target = g0 - 3.0103
  meas ac f3 when h=$&target fall=1
  let dev = abs(f3 - 0.99e6)
  let least = $bestdev
  if dev < least
    set bestdev = "$&dev"
    set best = $try
  end

  * the direction from the first code, then stop once the target is passed or at an end
  let above = f3 gt 0.99e6
  if $step = 0
    let direction = 2 * above - 1
    set step = "$&direction"
  end
  let passed = ($step gt 0) * (1 - above) + ($step lt 0) * above
  let next = $try + $step
  if passed + (next lt 0) + (next gt 7) gt 0
    set walking = 0
  end
  set try = "$&next"
end
echo "trim_code = $best"
echo "trim_code = $best" > code.txt

* hold the code at the corner's temperature
let t0 = $vsupply * ($best - 2 * floor($best / 2))
let t1 = $vsupply * (floor($best / 2) - 2 * floor($best / 4))
let t2 = $vsupply * floor($best / 4)
alter vtrim0 dc = $&t0
alter vtrim1 dc = $&t1
alter vtrim2 dc = $&t2
option temp=$tc
* the same fixed list where an output lands beyond 1.5 V from VCM, or an input or output beyond
* .param room: in a mismatch sample at ss_hot the first point at the corner's temperature did so
* after the search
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
  let outside = (abs(v(bbip) - v(xdut.vcm)) gt 1.5) + (abs(v(bbin) - v(xdut.vcm)) gt 1.5)
  let outside = outside + (abs(v(bbqp) - v(xdut.vcm)) gt 1.5) + (abs(v(bbqn) - v(xdut.vcm)) gt 1.5)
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
  echo "held code, try $tries: farthest input or output $&farthest V from VCM"
  let outside = outside + (farthest gt $room)
  if outside = 0
    set sane = 1
    set tries = 5
  else
    echo "spurious operating point at the corner's temperature at try $tries"
    let nexttry = $tries + 1
    set tries = "$&nexttry"
  end
end
if $sane = 0
  echo "Error: spurious operating point, an output more than 1.5 V or a node more than $room V from VCM at every start tried"
  quit
end
* the .ac takes its own operating point, so the start that passed must still be the one set
ac dec 50 1e3 1e9
option noopiter=1 gmin=1e-12 gminsteps=1
wrdata closed_i.txt v(bbip)-v(bbin)
wrdata closed_q.txt v(bbqp)-v(bbqn)
.endc
.end
