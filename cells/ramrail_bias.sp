.subckt ramrail_bias VIN VSS VDDD EN_H MODE_H IB_OTA IB_BUF IREF_AB IB_FAST ENQ_H

* VDDD DETECTOR
* X is held near VIN by a capacitor while VIN ramps, so PRES starts low and the regulator
* cannot enable before VDDD is seen. With VDDD present XMDS sees only VIN - VDDD and
* stays in weak inversion.
XMDN X VDDD VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 40 uA at VGS 1.08 V, slow table, beats the keeper fifty to one
XMDS X VDDD VIN VIN sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; pull-up while VDDD is low, a few nA once it is present
XMDK X PRES VIN VIN sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; keeper, about 0.7 uA at VSG 1.75 V, slow table
XCDX VIN X cap_cmim w=8u l=8u  ; 96 fF, about twenty times the gate load on X
XMDIP PRES X VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
XMDIN PRES X VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as strong as the PMOS, so PRES stays low during the ramp

* ENABLE GATE
XMEP1 ENQ_L EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum NAND
XMEP2 ENQ_L PRES VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum NAND
XMEN1 ENQ_L EN_H NE VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; series pair, twice the inverter NMOS
XMEN2 NE PRES VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; series pair
XMEQP ENQ_H ENQ_L VIN VIN sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; drives the buffer enable and its wire
XMEQN ENQ_H ENQ_L VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; half the PMOS

* CORE
* Weak-inversion beta multiplier, I = n UT ln(K) / R with K = 4, so 1 uA a branch and a
* transconductance set by R alone. XM1 is four output units, so one unit carries 0.25 uA.
XM1 NG NG VSS VSS sg13_hv_nmos w=4u l=4u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; gm/ID 19 at L 5u, tt table, unit of 0.25 uA for the outputs
XM2 PG NG SR VSS sg13_hv_nmos w=4u l=4u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; K = 4 against XM1
XM3 NG PG VIN VIN sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 1 uA near VSG 0.8 V, tt table, long for supply rejection
XM4 PG PG VIN VIN sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; same as XM3
XR1 SR RM VSS rppd w=1u l=101u b=0 m=1  ; half of R for 1 uA at tt
XR2 RM VSS VSS rppd w=1u l=101u b=0 m=1  ; other half

* START-UP
* XMST bridges PG to NG until the core's own current pulls S low. The eight long PMOS in
* series give about 0.1 uA at VSG 1.95 V, fast table, which is the only static cost.
* Keep each of them at 12.5 um or shorter, because the hv PSP model stalls the transient
* at enable with 20 um and 25 um gates.
XMST PG S NG VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; strong kick, off once S is low
XMSS S NG VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; sinks several times the weak pull-up once NG is up
XMSW1 SW1 ENQ_L VIN VIN sg13_hv_pmos w=0.5u l=12.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak pull-up, 200 squares in all
XMSW2 SW2 ENQ_L SW1 VIN sg13_hv_pmos w=0.5u l=12.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak pull-up
XMSW3 SW3 ENQ_L SW2 VIN sg13_hv_pmos w=0.5u l=12.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak pull-up
XMSW4 SW4 ENQ_L SW3 VIN sg13_hv_pmos w=0.5u l=12.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak pull-up
XMSW5 SW5 ENQ_L SW4 VIN sg13_hv_pmos w=0.5u l=12.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak pull-up
XMSW6 SW6 ENQ_L SW5 VIN sg13_hv_pmos w=0.5u l=12.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak pull-up
XMSW7 SW7 ENQ_L SW6 VIN sg13_hv_pmos w=0.5u l=12.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak pull-up
XMSW8 S ENQ_L SW7 VIN sg13_hv_pmos w=0.5u l=12.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak pull-up

* SHUTDOWN
XMOFP PG ENQ_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds the PMOS gates at VIN
XMOFN NG ENQ_L VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds every NMOS gate at VSS
XMOFS S ENQ_L VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; keeps the kick off

* OUTPUT SINKS
* Every output is a number of XM1 units. MODE_H adds three units for each one that
* stays on in low-power mode, so the ratio of four rests on matching alone.
XMO IB_OTA NG VSS VSS sg13_hv_nmos w=4u l=4u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1 uA in both modes
XMB IB_BUF NG VSS VSS sg13_hv_nmos w=4u l=4u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 0.5 uA, low-power part
XMBF DB NG VSS VSS sg13_hv_nmos w=4u l=4u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1.5 uA more in fast mode
XMBS IB_BUF MODE_H DB VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mode switch, a few mV at 1.5 uA
XMR IREF_AB NG VSS VSS sg13_hv_nmos w=4u l=4u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 0.75 uA, low-power part
XMRF DR NG VSS VSS sg13_hv_nmos w=4u l=4u m=9 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2.25 uA more in fast mode
XMRS IREF_AB MODE_H DR VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mode switch
* IB_FAST sets the clamp and floor of the buffer's input tails, which keep K_I
* in both modes, so it is not switched by MODE_H.
XMF IB_FAST NG VSS VSS sg13_hv_nmos w=4u l=4u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 uA in both modes

* WIRE LOADS
CWNG NG VSS 50f  ; estimated wire load, gate bus to the sinks
CWO IB_OTA VSS 50f  ; estimated wire load, route to the OTA
CWB IB_BUF VSS 50f  ; estimated wire load, route to the buffer
CWR IREF_AB VSS 50f  ; estimated wire load, route to the buffer
CWF IB_FAST VSS 50f  ; estimated wire load, route to the buffer
CWE ENQ_H VSS 50f  ; estimated wire load, route to the buffer

.ends ramrail_bias
