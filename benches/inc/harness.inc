* SUPPLIES
* ngspice solves the operating point of a transient with the dc values, so these
* follow the pwl value at time zero. powered=1 starts everything at the running
* state, for a bench that needs an operating point. powered=0 starts from a
* regulator that is off, for a power-up transient.
vvin vin_s 0 dc {powered*vin_run} pwl(0 {powered*vin_run} {t_vin} {vin_run})
rvin vin_s vin 0.1   ; supply wiring and bond, with the decoupling below
cvin vin 0 10n   ; supply decoupling beside the macro, 1 ns with the wiring
vvinc vinc_s 0 dc {powered*vin_run} pwl(0 {powered*vin_run} {t_vin} {vin_run})
rvinc vinc_s vinc 10
* VDDD may arrive t_vddd after VIN; every bench but the start-up bench leaves it at 0.
.param t_vddd=0
vvddd vddd_s 0 dc {powered*vddd_run} pwl(0 {powered*vddd_run} {t_vin} {vddd_run}) td={t_vddd}
rvddd vddd_s vddd 10

* REFERENCE AND TESTER TARGET
vref ref_s 0 0.6
rref ref_s ref 1k noisy=0
vtarget target_s 0 1.2
rtarget target_s vtrim 1k
ctarget vtrim 0 1p

* CONTROLS AT VDDD
* The code is one voltage, so that a bench can sweep it with dc.
* EN falls again at t_en_off and rises at t_en_on. The defaults lie beyond every run, so only a
* deck that cycles EN changes them.
.param t_en_off=1 t_en_on=2
ven en_s 0 dc {powered*vddd_run} pwl(0 {powered*vddd_run} {t_en} {powered*vddd_run} {t_en+2n} {vddd_run} {t_en_off} {vddd_run} {t_en_off+2n} 0 {t_en_on} 0 {t_en_on+2n} {vddd_run})
ren en_s en 1k
vmode mode_s 0 dc {fast*vddd_run} pwl(0 {fast*vddd_run} {t_mode} {fast*vddd_run} {t_mode+2n} {mode_after*vddd_run})
rmode mode_s mode 1k
vcode code_v 0 {code}
bc0 c0_s 0 v={vddd_run}*(floor((v(code_v)+0.5)/1)-2*floor((v(code_v)+0.5)/2))
bc1 c1_s 0 v={vddd_run}*(floor((v(code_v)+0.5)/2)-2*floor((v(code_v)+0.5)/4))
bc2 c2_s 0 v={vddd_run}*(floor((v(code_v)+0.5)/4)-2*floor((v(code_v)+0.5)/8))
bc3 c3_s 0 v={vddd_run}*(floor((v(code_v)+0.5)/8)-2*floor((v(code_v)+0.5)/16))
bc4 c4_s 0 v={vddd_run}*(floor((v(code_v)+0.5)/16)-2*floor((v(code_v)+0.5)/32))
rc0 c0_s c0 1k
rc1 c1_s c1 1k
rc2 c2_s c2 1k
rc3 c3_s c3 1k
rc4 c4_s c4 1k
vstrobe strobe_s 0 0
rstrobe strobe_s strobe 1k

* SRAM LOAD
csram vout 0 {csram}

* The SRAM sink keeps its current down to about 0.1 V and then gives way, as a
* real sink does, so that a collapsed rail cannot be driven below ground.
.subckt sram_sink RAIL VSS CTRL
bsink RAIL VSS i = v(CTRL) * (1 - exp(-max(v(RAIL, VSS), 0) / 0.03))
.ends sram_sink
