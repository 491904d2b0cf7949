gm/ID table check at tt and 27 C
* One finger of W = 5 um of each device, source and bulk at ground, at one point of its table.
* The gate and drain sources then step 1 mV each way, so that gm and gds are also found from the
* terminal current, and an .ac gives the whole gate capacitance.

.lib {LIBRARY} tt
.temp 27
.option reltol=1e-7 abstol=1e-18 vntol=1e-12

vdp dp 0 -0.3
vgp gp 0 dc -0.55 ac 1
xp dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1

vdn dn 0 0.6
vgn gn 0 dc 0.7 ac 1
xn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1

vdv dv 0 0.6
vgv gv 0 dc 0.2 ac 1
xv dv gv 0 0 sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 nf=1

.control
set num_threads=1
set norefvalue

* operating point
op
let p_id = i(vdp)
let p_gm = @m.xp.msky130_fd_pr__pfet_01v8_lvt[gm]
let p_gds = @m.xp.msky130_fd_pr__pfet_01v8_lvt[gds]
let p_cgg = @m.xp.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xp.msky130_fd_pr__pfet_01v8_lvt[cgso] + @m.xp.msky130_fd_pr__pfet_01v8_lvt[cgdo] + @m.xp.msky130_fd_pr__pfet_01v8_lvt[cgbo]
let p_vth = @m.xp.msky130_fd_pr__pfet_01v8_lvt[vth]
let n_id = -i(vdn)
let n_gm = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gm]
let n_gds = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gds]
let n_cgg = @m.xn.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xn.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xn.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xn.msky130_fd_pr__nfet_01v8_lvt[cgbo]
let n_vth = @m.xn.msky130_fd_pr__nfet_01v8_lvt[vth]
let v_id = -i(vdv)
let v_gm = @m.xv.msky130_fd_pr__nfet_03v3_nvt[gm]
let v_gds = @m.xv.msky130_fd_pr__nfet_03v3_nvt[gds]
let v_cgg = @m.xv.msky130_fd_pr__nfet_03v3_nvt[cgg] + @m.xv.msky130_fd_pr__nfet_03v3_nvt[cgso] + @m.xv.msky130_fd_pr__nfet_03v3_nvt[cgdo] + @m.xv.msky130_fd_pr__nfet_03v3_nvt[cgbo]
let v_vth = @m.xv.msky130_fd_pr__nfet_03v3_nvt[vth]
print p_id p_gm p_gds p_cgg p_vth
print n_id n_gm n_gds n_cgg n_vth
print v_id v_gm v_gds v_cgg v_vth

* gate capacitance at the terminals
ac lin 1 1k 1k
let p_cac = -imag(i(vgp)) / (2 * pi * 1k)
let n_cac = -imag(i(vgn)) / (2 * pi * 1k)
let v_cac = -imag(i(vgv)) / (2 * pi * 1k)
print p_cac n_cac v_cac

* gate steps
alter vgp dc = -0.551
alter vgn dc = 0.701
alter vgv dc = 0.201
op
let p_gate_up = i(vdp)
let n_gate_up = -i(vdn)
let v_gate_up = -i(vdv)
print p_gate_up n_gate_up v_gate_up
alter vgp dc = -0.549
alter vgn dc = 0.699
alter vgv dc = 0.199
op
let p_gate_down = i(vdp)
let n_gate_down = -i(vdn)
let v_gate_down = -i(vdv)
print p_gate_down n_gate_down v_gate_down
alter vgp dc = -0.55
alter vgn dc = 0.7
alter vgv dc = 0.2

* drain steps
alter vdp dc = -0.301
alter vdn dc = 0.601
alter vdv dc = 0.601
op
let p_drain_up = i(vdp)
let n_drain_up = -i(vdn)
let v_drain_up = -i(vdv)
print p_drain_up n_drain_up v_drain_up
alter vdp dc = -0.299
alter vdn dc = 0.599
alter vdv dc = 0.599
op
let p_drain_down = i(vdp)
let n_drain_down = -i(vdn)
let v_drain_down = -i(vdv)
print p_drain_down n_drain_down v_drain_down
.endc
.end
