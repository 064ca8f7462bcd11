* Stand-in for ramrail_ldo with a known load step response and supply current
.param sa_level=1.2 sa_droop=123m sa_mid=0.25 sa_last=0.125 sa_iq=50u sa_ratio=0.02

.subckt ramrail_ldo VIN VSS VOUT VDDD VREF VTRIM EN MODE C0 C1 C2 C3 C4 STROBE CMP

* OUTPUT
* Flat at sa_level from 1 us after enable, down by sa_droop 200 ns into the step, then
* back up in straight lines to sa_mid and sa_last of the droop.
vwave SRC VSS pwl(0 0 {t_en} 0 {t_en+1u} {sa_level} {t_step} {sa_level} {t_step+200n} {sa_level-sa_droop}
+ {t_step+2u} {sa_level-sa_mid*sa_droop} {t_stop} {sa_level-sa_last*sa_droop})
vdeliver SRC VOUT 0

* SUPPLY
* The quiescent current plus the delivered current and sa_ratio of it as ground current.
bsupply VIN VSS i = {sa_iq} + (1 + {sa_ratio})*i(vdeliver)
.ends ramrail_ldo
