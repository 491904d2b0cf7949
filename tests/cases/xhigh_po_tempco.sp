res_xhigh_po temperature check
.lib {LIBRARY} tt
.param vr=1
v1 a 0 {vr}
xr a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20
.control
set num_threads=1
foreach t -40 27 85
  option temp=$t
  op
  let r = 1 / (-i(v1))
  echo "temp $t r = $&r"
end
.endc
.end
