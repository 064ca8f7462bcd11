* Stand-in for ramrail_ldo whose VOUT follows its set level through one pole
.param sa_tau=2u sa_level=1.2 sa_fast_step=0.1

.subckt ramrail_ldo VIN VSS VOUT VDDD VREF VTRIM EN MODE C0 C1 C2 C3 C4 STROBE CMP

* LEVEL
* EN high sets sa_level, and MODE high adds sa_fast_step. EN low sets 0 V.
bset SET VSS v = (v(EN, VSS) > 0.6) * ({sa_level} + {sa_fast_step}*(v(MODE, VSS) > 0.6))
rpole SET POLE 1k
cpole POLE VSS {sa_tau/1k}
eout VOUT VSS POLE VSS 1

* GATE
* The bench's hold switch reaches the gate as xdut.vg.
rgate VIN VG 1meg
.ends ramrail_ldo
