.subckt ramrail_core VIN VSS VOUT VDDD VREF VTRIM EN MODE C0 C1 C2 C3 C4 STROBE CMP VGB VG VAO VA VINC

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
XOTA VIN VSS VREF FB VAO IB_OTA ENQ_H ramrail_ota
XDIV VOUT VSS FB FBF C0_H C1_H C2_H C3_H C4_H C0_L C1_L C2_L C3_L C4_L ramrail_divider

* FAST LOOP AND PASS
XBUF VIN VSS FBF VA VOUT VGB SA IB_BUF IREF_AB IB_FAST ENQ_H AB AB ramrail_buffer
XPASS VIN VSS VG VOUT SA ramrail_pass

* TRIM COMPARATOR
XCMP VINC VSS VDDD VOUT VTRIM STROBE_H CMP ramrail_comparator

* WIRE LOADS
CWVA VAO VSS 30f   ; estimated wire load, OTA to buffer
CWFB FB VSS 20f   ; estimated wire load, divider to both amplifiers
CWVOUT VOUT VSS 200f   ; estimated wire load, rail from pass to divider, comparator and C_f

.ends ramrail_core

* The pass gate, VA and the comparator supply are nets of the macro. ramrail_core
* brings them out so the stability bench can break the fast loop at the gate and
* the slow loop at VA, and the quiescent bench can leave the comparator out.
.subckt ramrail_ldo VIN VSS VOUT VDDD VREF VTRIM EN MODE C0 C1 C2 C3 C4 STROBE CMP
XCORE VIN VSS VOUT VDDD VREF VTRIM EN MODE C0 C1 C2 C3 C4 STROBE CMP VG VG VA VA VIN ramrail_core
.ends ramrail_ldo
