* Stand-in for ramrail_ldo with a known output resistance and settable inner nodes
.param sa_level=1.2 sa_rout=0.3 sa_fb_error=0 sa_branch=0.8 sa_creep=0

.subckt ramrail_ldo VIN VSS VOUT VDDD VREF VTRIM EN MODE C0 C1 C2 C3 C4 STROBE CMP
XCORE VIN VSS VOUT standin_core
.ends ramrail_ldo

.subckt standin_core VIN VSS VOUT

* OUTPUT
* sa_level behind sa_rout, plus a creep of sa_creep a microsecond for an unsettled rail.
bout SRC VSS v = {sa_level} + {sa_creep}*time*1e6
rout SRC VOUT {sa_rout}

* INNER NODES
* FB sits sa_fb_error from VREF, and the bias gates sa_branch below VIN (0 is off).
vfb FB VSS {0.6 + sa_fb_error}
bota IB_OTA VSS v = v(VIN) - {sa_branch}
bbuf IB_BUF VSS v = v(VIN) - {sa_branch}
bref IREF_AB VSS v = v(VIN) - {sa_branch}
.ends standin_core
