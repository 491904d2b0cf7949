ideal fully differential amplifier in the baseband network with Tian probes
.param a0=1000 fp1=200k fp2=1t polarity=1 acm0=100 fcm=1meg ro=1k
.param twopi=6.283185307179586
.param rs=130 cm=61f rin=7.3k cin=3p rf=322k cf=0.5p cl=0.5p

.subckt ota vdd vss vcm ibias inp inn outp outn sensep sensen
* differential gain, two poles
gd 0 d inp inn {polarity*a0/1k}
rd d 0 1k
cd d 0 {1/(twopi*1k*fp1)}
e2 d2a 0 d 0 1
r2 d2a d2 1k
c2 d2 0 {1/(twopi*1k*fp2)}

* common-mode loop on the sense average
es1 sa sb sensep 0 0.5
es2 sb 0 sensen 0 0.5
gc 0 c vcm sa {acm0/1k}
rc c 0 1k
cc c 0 {1/(twopi*1k*fcm)}

* outputs behind ro
ep1 ep ep2 c 0 1
ep2 ep2 0 d2 0 0.5
en1 en en2 c 0 1
en2 en2 0 d2 0 -0.5
rop ep outp {ro}
ron en outn {ro}
rb ibias vss 10k
.ends

* supplies and source
vdd vdd 0 1.2
vss vss 0 0
vcm vcm 0 0.6
ib vdd ibias 10u
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac 0.5 180

* network of one path
rsp sp mp {rs}
rsn sn mn {rs}
cmix mp mn {cm}
rinp mp inp {rin}
rinn mn inn {rin}
cinp inp 0 {cin}
cinn inn 0 {cin}
rfp rp inn {rf}
cfp rp inn {cf}
rfn rn inp {rf}
cfn rn inp {cf}
clp rp 0 {cl}
cln rn 0 {cl}
xdut vdd vss vcm ibias inp inn lp ln rp rn ota

* loop probes, idle in the closed-loop run
vzp rp lp dc 0 ac 0
vzn rn ln dc 0 ac 0
izp 0 rp dc 0 ac 0
izn 0 rn dc 0 ac 0

.control
set num_threads=1
op

* closed loop
ac dec 100 1k 100g
wrdata closed.txt v(rp)-v(rn)
let rf_ohm = @rfp[resistance]
let cf_farad = @cfp[capacitance]
print rf_ohm > network.txt
print cf_farad >> network.txt
alter vsp acmag=0
alter vsn acmag=0

* differential voltage injection
alter vzp acmag=1
alter vzn acmag=1
alter vzn acphase=180
ac dec 100 1k 100g
wrdata loop_dm_v.txt v(lp) v(ln) v(rp) v(rn) i(vzp) i(vzn)
wrdata open_dm.txt v(lp)-v(ln) v(inp)-v(inn)

* differential current injection
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=1
alter izn acmag=1
alter izn acphase=180
ac dec 100 1k 100g
wrdata loop_dm_i.txt v(lp) v(ln) v(rp) v(rn) i(vzp) i(vzn)

* common-mode voltage injection
alter izp acmag=0
alter izn acmag=0
alter vzp acmag=1
alter vzn acmag=1
alter vzn acphase=0
ac dec 100 1k 100g
wrdata loop_cm_v.txt v(lp) v(ln) v(rp) v(rn) i(vzp) i(vzn)

* common-mode current injection
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=1
alter izn acmag=1
alter izn acphase=0
ac dec 100 1k 100g
wrdata loop_cm_i.txt v(lp) v(ln) v(rp) v(rn) i(vzp) i(vzn)
.endc
.end
