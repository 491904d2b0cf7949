pfet drain junction with the kit's default areas and with the drawn ones
* The drain is held 0.76 V above the body at 1.14 V, with the gate at 3 V so that the channel is
* off. The kit's card defaults to ad = as = pd = ps = 0; the drawn unit of w = 10 um, nf = 1 has
* 2.85 um^2 and 20.57 um on each side (surfbaseband.tech.sky130.junctions).
.lib {LIBRARY} tt
vb b 0 1.14
vg g 0 3
vd d 0 1.9
xbare d g b b sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1
vd2 d2 0 1.9
xdrawn d2 g b b sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.85 as=2.85 pd=20.57 ps=20.57
.control
set num_threads=1
op
let bare = -i(vd)
let drawn = -i(vd2)
echo "bare_a = $&bare"
echo "drawn_a = $&drawn"
.endc
.end
