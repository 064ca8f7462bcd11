* Stand-in for ramrail_divider whose taps lag VOUT by known, code-dependent time constants
.param sa_tau_fb=300n sa_tau_fbf=20n sa_tau_code=3n

.subckt ramrail_divider VOUT VSS FB FBF C0_H C1_H C2_H C3_H C4_H C0_L C1_L C2_L C3_L C4_L

* CODE
bcode CODE VSS v = (v(C0_H) + 2*v(C1_H) + 4*v(C2_H) + 8*v(C3_H) + 16*v(C4_H))/(v(C0_H) + v(C0_L))

* TAPS
* Each tap integrates towards its share of VOUT on 1 F, with a time constant that
* grows by sa_tau_code a code, so that a figure reported under the wrong code is seen.
btarget T VSS v = v(VOUT)*(0.5 - 0.002*(v(CODE) - 16))
bfb VSS FBI i = (v(T) - v(FBI))/({sa_tau_fb} + {sa_tau_code}*v(CODE))
cfb FBI VSS 1
bfbf VSS FBFI i = (v(T) - v(FBFI))/({sa_tau_fbf} + {sa_tau_code}*v(CODE))
cfbf FBFI VSS 1
efb FB VSS FBI VSS 1
efbf FBF VSS FBFI VSS 1
.ends ramrail_divider
