.subckt ramrail_core VIN VSS VOUT VDDD VREF VTRIM EN MODE C0 C1 C2 C3 C4 STROBE CMP VGB VG VINC

* LEVEL SHIFTERS
XLSEN VIN VDDD VSS EN EN_H EN_L ramrail_levelshift
XLSMODE VIN VDDD VSS MODE MODE_H MODE_L ramrail_levelshift
XLSC0 VIN VDDD VSS C0 C0_H C0_L ramrail_levelshift
XLSC1 VIN VDDD VSS C1 C1_H C1_L ramrail_levelshift
XLSC2 VIN VDDD VSS C2 C2_H C2_L ramrail_levelshift
XLSC3 VIN VDDD VSS C3 C3_H C3_L ramrail_levelshift
XLSC4 VIN VDDD VSS C4 C4_H C4_L ramrail_levelshift
XLSSTB VIN VDDD VSS STROBE STROBE_H STROBE_L ramrail_levelshift

* BIAS
XBIAS VIN VSS VDDD EN_H MODE_H IB_OTA IB_BUF IREF_AB IB_FAST ENQ_H ramrail_bias

* SLOW LOOP
XOTA VIN VSS VREF FB VA MIR IB_OTA ramrail_ota
* Indirect compensation. VOUT drives the OTA's mirror diode, whose current the
* divided mirror turns over into VA, so the feedback is negative (a capacitor from
* VOUT to VA would be positive, since the translator inverts). With the grounded
* capacitor at VA this is a proportional-integral controller. The proportional
* gain is Cc / (50 C_VA), about 0.005, low enough that the loop crosses below the
* buffer's poles at 10 mA, and the integrator sets the crossover at no load.
XCC VOUT MIR cap_cmim w=35.6u l=35.6u   ; 1.9 pF
XCVA VA VSS cap_cmim w=70.7u l=70.7u   ; 7.5 pF
XDIV VOUT VSS FB C0_H C1_H C2_H C3_H C4_H C0_L C1_L C2_L C3_L C4_L ramrail_divider

* BUFFER AND PASS
XBUF VIN VSS VA VD VGB VOUT IB_BUF IREF_AB IB_FAST ENQ_H ramrail_buffer
XPASS VIN VSS VG VOUT ramrail_pass

* TRIM COMPARATOR
XCMP VINC VSS VDDD VOUT VTRIM STROBE_H CMP ramrail_comparator

* WIRE LOADS
CWVA VA VSS 30f   ; estimated wire load, OTA to buffer
CWVD VD VSS 20f   ; estimated wire load, replica to buffer input
CWVOUT VOUT VSS 200f   ; estimated wire load, rail from pass to divider, comparator and fast path

.ends ramrail_core

* The pass gate and the comparator supply are nets of the macro. ramrail_core
* brings them out so the stability bench can put its probe where every loop
* passes and the quiescent bench can leave the comparator out of its figure.
.subckt ramrail_ldo VIN VSS VOUT VDDD VREF VTRIM EN MODE C0 C1 C2 C3 C4 STROBE CMP
XCORE VIN VSS VOUT VDDD VREF VTRIM EN MODE C0 C1 C2 C3 C4 STROBE CMP VG VG VIN ramrail_core
.ends ramrail_ldo
