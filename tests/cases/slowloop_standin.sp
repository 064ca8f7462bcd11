* Stand-in for ramrail_ldo whose output follows the code through known time constants
.param sa_level=1.2 sa_step=2.5m sa_tau=6u sa_tau2=30u sa_mix=0 sa_tail=0

.subckt ramrail_ldo VIN VSS VOUT VDDD VREF VTRIM EN MODE C0 C1 C2 C3 C4 STROBE CMP

* TARGET
* sa_level at code 16 and sa_step a code, read from the code pins at VDDD levels.
btarget T VSS v = {sa_level} + {sa_step}*((v(C0) + 2*v(C1) + 4*v(C2) + 8*v(C3) + 16*v(C4))/{vddd} - 16)

* RESPONSE
* One pole of sa_tau, or a share sa_mix through a second pole of sa_tau2, plus a start-up
* tail of sa_tail that decays with sa_tau from time zero.
rfirst T FIRST 1k
cfirst FIRST VSS {sa_tau/1k}
rsecond T SECOND 1k
csecond SECOND VSS {sa_tau2/1k}
bout VOUT VSS v = (1 - {sa_mix})*v(FIRST) + {sa_mix}*v(SECOND) - {sa_tail}*exp(-time/{sa_tau})
.ends ramrail_ldo
