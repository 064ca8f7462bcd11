* Stand-in for ramrail_ldo with a known level at no load and another at 1 mA
.param sa_noload=1.2 sa_loaded=1.203 sa_drift=0 sa_drift_loaded=0

.subckt ramrail_ldo VIN VSS VOUT VDDD VREF VTRIM EN MODE C0 C1 C2 C3 C4 STROBE CMP

* OUTPUT
* Flat at sa_noload from 1 us after enable to the no-load window's end, where the load's
* ramp starts, then flat at sa_loaded from the ramp's end; sa_drift and sa_drift_loaded add a straight line across the no-load window
* and the 1 mA window.
vwave SRC VSS pwl(0 0 {t_en} 0 {t_en+1u} {sa_noload} {t_en+40u} {sa_noload} {t_en+45u} {sa_noload+sa_drift}
+ {t_load+5u} {sa_loaded} {t_load+25u} {sa_loaded} {t_load+30u} {sa_loaded+sa_drift_loaded})
vdeliver SRC VOUT 0
.ends ramrail_ldo
