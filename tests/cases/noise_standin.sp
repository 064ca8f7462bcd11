* Stand-in for ramrail_ldo with a known output noise and settable inner nodes
.param sa_level=1.2 sa_rnoise=1k sa_fb_error=0 sa_branch=0.8

.subckt ramrail_ldo VIN VSS VOUT VDDD VREF VTRIM EN MODE C0 C1 C2 C3 C4 STROBE CMP
XCORE VIN VSS VOUT standin_core
.ends ramrail_ldo

.subckt standin_core VIN VSS VOUT

* OUTPUT
* The thermal noise of sa_rnoise, open-circuited, through an ideal follower, so that the
* load does not change it.
rnoise NOISE VSS {sa_rnoise}
efollow SRC VSS NOISE VSS 1
vlevel VOUT SRC {sa_level}

* INNER NODES
vfb FB VSS {0.6 + sa_fb_error}
bota IB_OTA VSS v = v(VIN) - {sa_branch}
bbuf IB_BUF VSS v = v(VIN) - {sa_branch}
bref IREF_AB VSS v = v(VIN) - {sa_branch}
.ends standin_core
