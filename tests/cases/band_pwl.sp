Regulation window check on a piecewise-linear rail
.param level=1.2 bump=0.02

* RAIL
* A settled level with a bump at 185 us, inside the window.
vrail rail 0 pwl(0 0 10u {level} 185u {level} 186u {level+bump} 187u {level} 200u {level})
rrail rail 0 1k

.control
save v(rail)
tran 100n 200u
set band_node = rail
set band_min = 1.14
set band_max = 1.26
set band_from = 180u
set band_to = 200u
.include benches/inc/band.inc
let inside = $band_inside
print inside
.endc
.end
