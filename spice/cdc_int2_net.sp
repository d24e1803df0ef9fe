* integrator 2 around op-amp 2: switches and capacitors

.subckt cdc_int2_net SUM V2 V1 VREF P1 P1_N P2 P2_N P1D P1D_N P2D P2D_N R1 R1_N S1D S1D_N
+ X2 X2_N G G_N K2 K2_N BIT BIT_N VDD VSS

* INTEGRATING CAPACITOR
xcint2 SUM V2 cap_cmim w=51.6e-6 l=51.6e-6    ; 4 pF
xwv2 V2 VSS cparasitic c=60f                  ; bottom plate and route
xwsum SUM VSS cparasitic c=20f                ; summing-node route

* RESET SWITCH
* Series gates with a grounded middle node, as in integrator 1
xreset1 V2 RMID R1 R1_N VDD VSS cdc_tg                      ; 4 pF discharges within phi1
xreset2 RMID SUM R1 R1_N VDD VSS cdc_tg
xresgnd RMID R1_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; middle node at VSS outside reset

* START CAPACITOR
* Cs2 = 0.6 Cint2, so V2 starts at 0.54 V like V1. It is switched as Cs1 is.
xcs2 CS2T CS2B cap_cmim w=40e-6 l=40e-6       ; 2.41 pF
xcs2sum CS2T K2 SUM VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; near VSS, so NMOS alone
xcs2gnd CS2T K2_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1    ; holds the plate outside the join
xcs2up CS2B S1D_N VREF VDD sg13_lv_pmos w=1u l=0.13u ng=1   ; 2.4 pF to VREF within phi1
xcs2dn CS2B S1D_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; slow fall, op-amp 2 follows
xwcs2 CS2B VSS cparasitic c=20f                             ; bottom plate and route

* INPUT BRANCHES
* C3, Cls and C6 share one top-plate node, grounded in phi1 and in cycle 0.
xc3 TOP C3B cap_cmim w=25.77e-6 l=25.77e-6     ; C3 = 1 pF, a2 = 0.25
xcls TOP CLSB cap_cmim w=19.9e-6 l=19.9e-6     ; Cls = 0.6 C3 removes the Vstart pedestal
xc6 TOP C6B cap_cmim w=10.9e-6 l=10.9e-6       ; C6 = 0.18 pF = 2 a1 a2 Cint2
xtopsum TOP X2 SUM VSS sg13_lv_nmos w=2u l=0.13u ng=1       ; 1.8 pF settles in 1 ns
xtopgnd TOP G VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1        ; same as the transfer switch
xwtop TOP VSS cparasitic c=15f                              ; top-plate route

* C3 samples V1 on its bottom plate in phi1 and drops it to VSS in phi2.
* The 10 kOhm slows the step that the empty C3 puts on V1 to about 11 ns, which op-amp 1
* follows. A faster step pulls summing node 1 about 0.3 V below VSS through Cint1, and
* the switches there then leak about 30 fF worth of charge into it every cycle.
xr3 V1 C3R VSS rppd w=0.5e-6 l=19e-6                        ; 10 kOhm
xc3sa C3R C3B P1D P1D_N VDD VSS cdc_tg       ; two gates: V1 sits near mid-rail, where
xc3sb C3R C3B P1D P1D_N VDD VSS cdc_tg       ; both halves are weak at ss -40 C
xc3dn C3B P2D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1        ; 1 pF to VSS in a few ns
xwc3 C3B VSS cparasitic c=15f                               ; bottom plate and route

* Cls bottom plate: VSS in phi1, VREF in phi2, so its packet is -Cls VREF
xclsdn CLSB P1D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; 0.6 pF, no hurry in phi1
xclsup CLSB P2D_N VREF VDD sg13_lv_pmos w=1u l=0.13u ng=1   ; 0.6 pF to VREF in a few ns
xwcls CLSB VSS cparasitic c=10f                             ; bottom plate and route

* C6 bottom plate, the 1-bit DAC of integrator 2: BIT = 1 takes VREF in phi1 and VSS in phi2.
* The series pairs are four times the width that 0.18 pF needs, because the plate must
* hold near VSS while C3 and Cls move the shared top plate (the row dac_plate_min).
xc6u1 C6B P1D_N C6U1 VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
xc6u2 C6U1 BIT_N VREF VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
xc6u3 C6B P2D_N C6U3 VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
xc6u4 C6U3 BIT VREF VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
xc6d1 C6B P2D C6D1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
xc6d2 C6D1 BIT VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
xc6d3 C6B P1D C6D3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
xc6d4 C6D3 BIT_N VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
xwc6 C6B VSS cparasitic c=5f                                ; bottom plate and route
.ends cdc_int2_net
