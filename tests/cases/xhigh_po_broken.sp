res_xhigh_po unit with a cell that does not exist
vsup a 0 {vdd}
xdut a 0 0 xhigh_missing
.control
set num_threads=1
op
let r = v(a) / (-i(vsup))
echo "unit_r = $&r"
.endc
.end
