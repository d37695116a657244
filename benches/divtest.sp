divider test
vtop top 0 0.6
xdiv top half quarter eighth 0 ref_divider
.control
op
print v(half) v(quarter) v(eighth)
let itop = -i(vtop)
print itop
.endc
.end
