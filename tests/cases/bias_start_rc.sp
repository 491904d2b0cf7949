* RC step settling hand check
ven en 0 dc 1 pulse(0 1 0.2u 1n 1n 10u 20u)
r1 en vcm 10k
c1 vcm 0 10p
vvg vg vcm 0

.control
set num_threads=1

* take the reference from the operating point with the enable high
op
let cmi = v(vcm)
let cmq = v(vcm)
* place en_s at half the 1 ns rise of the enable
let en_s = 0.2005u
print vcm vg cmi cmq en_s > reference.txt

* run the step with the time step held at 1 ns
tran 1n 1.5u 0 1n
let cmi = v(vcm)
let cmq = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata start_en.txt v(vcm) v(vg) cmi cmq
.endc
.end
