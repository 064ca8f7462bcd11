* Stand-in for ramrail_ldo with a known load step, release and recovery
.param sa_level=1.2 sa_full=-20m sa_after=7m sa_gate=1.2

.subckt ramrail_ldo VIN VSS VOUT VDDD VREF VTRIM EN MODE C0 C1 C2 C3 C4 STROBE CMP

* OUTPUT
* Flat at sa_level from 1 us after enable, down 0.3 V into the step and flat at sa_full
* from it under full load, up 0.2 V at the release and then a straight line to sa_after
* at the end of the run.
vwave SRC VSS pwl(0 0 {t_en} 0 {t_en+1u} {sa_level} {t_step} {sa_level} {t_step+200n} {sa_level-0.3}
+ {t_step+2u} {sa_level+sa_full} {t_release} {sa_level+sa_full} {t_release+200n} {sa_level+0.2}
+ {t_stop} {sa_level+sa_after})
vdeliver SRC VOUT 0

* PASS GATE
vgate VG VSS {sa_gate}
.ends ramrail_ldo
