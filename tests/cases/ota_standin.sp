* Ideal stand-ins for ramrail_bias and ramrail_ota with known figures
.param sa_gm=2u sa_rout=500meg sa_ca=10p sa_vos=2m sa_iq=2.5u
.param sa_release=3u sa_timeout=7u sa_kick=21f sa_settle=0 sa_tail=1

.subckt ramrail_bias VIN VSS VDDD EN_H MODE_H IB_OTA IB_BUF IREF_AB IB_FAST ENQ_H
eenq ENQ_H VSS EN_H VSS 1
iota IB_OTA VSS 1u
ibuf IB_BUF VSS 0.5u
iref IREF_AB VSS 0.5u
ifast IB_FAST VSS 0.5u
.ends ramrail_bias

.subckt ramrail_ota VIN VSS INP INN OUT IB EN_H

* AMPLIFIER
* Gain 1000 (60 dB), so the follower settles at 1000/1001 of the offset.
bamp VSS OUT i = sa_gm * (v(INP) + sa_vos - v(INN))
rout OUT mid {sa_rout}
vmid mid VSS 0.6
cca OUT VSS {sa_ca}

* HOLD
* Released at time zero for the operating point, then held from EN_H until
* sa_release after it, or sa_timeout once FB is cut off.
bhold HOLD VSS v = (time > 0) * (v(EN_H) > 0.5 * v(VIN)) * (time < t_en + (fb_gain > 0.5 ? sa_release : sa_timeout)) * v(VIN)
bswitch OUT INP i = (v(HOLD) > 0.5 * v(VIN)) * (v(OUT) - v(INP)) / 20k
ikick VSS OUT pwl(0 0 {t_en + sa_release} 0 {t_en + sa_release + 1n} {sa_kick / 10n} {t_en + sa_release + 10n} {sa_kick / 10n} {t_en + sa_release + 11n} 0)

* SUPPLY
* sa_settle adds a current that is still rising at the end of the transient.
isupply VIN VSS pwl(0 {sa_iq} 1 {sa_iq + sa_settle * 1})

* TAIL
* The tail's terminals as the bench reads them: IB 0.9 V and TAIL 0.5 V below VIN.
vtailgate IB VSS 0.9
vtaildrain TAIL VSS {1.8 - 0.5 * sa_tail}
.ends ramrail_ota
