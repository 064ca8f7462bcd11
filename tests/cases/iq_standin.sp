* Stand-in for ramrail_core with a known supply current
.param sa_level=1.2 sa_iq=30u sa_drift=0

.subckt ramrail_core VIN VSS VOUT VDDD VREF VTRIM EN MODE C0 C1 C2 C3 C4 STROBE CMP VGB VG VAO VA VINC

* OUTPUT
vwave VOUT VSS pwl(0 0 {t_en} 0 {t_en+2u} {sa_level})

* SUPPLY
* sa_iq once enabled, rising by sa_drift of it over each 10 us when a run must see it drift.
bsupply VIN VSS i = {sa_iq}*(time > {t_en})*(1 + {sa_drift}*time*1e5)
.ends ramrail_core
