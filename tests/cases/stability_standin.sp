* Stand-in for ramrail_core with two separate loops of known gain and settable node voltages
.param sa_vout=1.2 sa_va=0.6 sa_gate_drop=0.8 sa_fb_error=0 sa_buf_branch=0.8 sa_ab_branch=0.8 sa_ota_branch=0.8
.param sa_gate_gain=1000 sa_gate_pole1=20k sa_gate_pole2=10meg
.param sa_va_gain=200 sa_va_pole1=500 sa_va_pole2=200k

.subckt ramrail_core VIN VSS VOUT VDDD VREF VTRIM EN MODE C0 C1 C2 C3 C4 STROBE CMP VGB VG VAO VA VINC

* OUTPUT AND INNER NODES
vout VOUT VSS {sa_vout}
vfb FB VSS {0.6 + sa_fb_error}
vbuf VIN IB_BUF {sa_buf_branch}
vab VIN IREF_AB {sa_ab_branch}
vota VIN IB_OTA {sa_ota_branch}

* LOOPS
* Each loop holds its input at its set level, VG sa_gate_drop below VIN and VA at sa_va.
vgate VIN GATE_SET {sa_gate_drop}
xgate VG VGB GATE_SET standin_loop gain={sa_gate_gain} pole1={sa_gate_pole1} pole2={sa_gate_pole2}
vva VA_SET VSS {sa_va}
xva VA VAO VA_SET standin_loop gain={sa_va_gain} pole1={sa_va_pole1} pole2={sa_va_pole2}
.ends ramrail_core

* T(s) = 0.9 gain / ((1 + s/pole1)(1 + s/pole2)). The 0.9 is the driver's 1k into the input's
* 9k; Tian's current injection reads nothing through the probe with an ideal driver or input.
.subckt standin_loop IN OUT SET gain=1 pole1=1 pole2=1
e1 n1 SET IN SET {-gain}
r1 n1 n2 1k
c1 n2 SET {1/(6.283185307179586*1k*pole1)}
e2 n3 SET n2 SET 1
r2 n3 n4 1k
c2 n4 SET {1/(6.283185307179586*1k*pole2)}
e3 n5 SET n4 SET 1
rdrive n5 OUT 1k
rin IN SET 9k
.ends standin_loop
