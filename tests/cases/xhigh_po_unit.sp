res_xhigh_po unit through the tempco filter
.param code=0
vsup a 0 {vdd}
vcode c 0 {code}
rcode c 0 1k
xdut a 0 0 xhigh_unit
.control
set num_threads=1
op
let r = v(a) / (-i(vsup))
let seen = v(c)
echo "unit_r = $&r"
echo "code_seen = $&seen"
.endc
.end
