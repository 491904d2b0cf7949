amplifier devices and a replica under show m
.lib {LIBRARY} tt

.subckt ota vdd g t gp
xsaturated vdd g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
xtriode t g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
xload 0 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1
.ends

* supplies and bias
vdd vdd 0 1.2
vg g 0 0.7
vgp gp 0 0.5
vt t 0 0.1
vr r 0 0.02

xdut vdd g t gp ota
* replica outside the amplifier, deeper in triode
xreplica r g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1

.control
set num_threads=1
op
show m : id vds vgs vdsat > devices.txt
let triode_margin = @m.xdut.xtriode.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xtriode.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let replica_margin = @m.xreplica.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xreplica.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print triode_margin
print replica_margin
.endc
.end
