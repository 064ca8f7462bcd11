Strobed bisection on an ideal comparator of known input offset
.param offset=3.1m

* SUPPLIES AND INPUTS
vddd vddd 0 1.2
vinp inp 0 1.2
vinn inn 0 1.2

* COMPARATOR
* The output is high once INP - INN exceeds the offset, and settles through 10 ns of RC.
bcmp raw 0 v={v(vddd) * u(v(inp) - v(inn) - offset)}
rout raw out_d 1k
cout out_d 0 10p

.control
save v(out_d) v(vddd)
set bisect_source = vinn
set bisect_center = 1.2
set bisect_span = 20m
set bisect_steps = 14
set bisect_tran = ( 2n 2.5u )
set bisect_time = 2.4u
set bisect_output = out_d
set bisect_supply = vddd
.include benches/inc/bisect.inc

set figure_name = offset_mv
let figure_value = bisect_offset_mv
.include benches/inc/figure.inc
.endc
.end
