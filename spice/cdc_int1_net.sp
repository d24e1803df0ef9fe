* integrator 1 around op-amp 1: switches, capacitors and trim arrays

.subckt cdc_int1_net SUM V1 SENSE VREF P1 P1_N P2 P2_N P1D P1D_N P2D P2D_N R1 R1_N S1D S1D_N
+ X2 X2_N G G_N K2 K2_N BIT BIT_N OFFSET5 OFFSET4 OFFSET3 OFFSET2 OFFSET1 OFFSET0
+ GAIN3 GAIN2 GAIN1 GAIN0 VDD VSS

* INTEGRATING CAPACITOR
* Cint1 = 14 pF as four 3.5 pF plates, top plate on the summing node
xcint1a SUM V1 cap_cmim w=48.3e-6 l=48.3e-6
xcint1b SUM V1 cap_cmim w=48.3e-6 l=48.3e-6
xcint1c SUM V1 cap_cmim w=48.3e-6 l=48.3e-6
xcint1d SUM V1 cap_cmim w=48.3e-6 l=48.3e-6
xwv1 V1 VSS cparasitic c=200f       ; bottom plate of Cint1 and output route
xwsum SUM VSS cparasitic c=30f      ; summing-node route

* RESET SWITCH
* The two gates in series with their middle node grounded keep V1 from leaking into
* the summing node through the off switch, worth about 10 fF a cycle at 85 C.
xreset1 V1 RMID R1 R1_N VDD VSS cdc_tg                      ; 14 pF discharges within phi1
xreset2 RMID SUM R1 R1_N VDD VSS cdc_tg
xresgnd RMID R1_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; middle node at VSS outside reset

* SENSOR SWITCHES
* NMOS alone at the summing node, PMOS alone at VREF, so little junction
* capacitance sits on SENSE, where it reads as sensor capacitance.
xsref SENSE P1_N VREF VDD sg13_lv_pmos w=5u l=0.13u ng=2   ; wider for 2 kOhm sensors (R8), SENSE capacitance within 10 fF
xssum SENSE X2 SUM VSS sg13_lv_nmos w=4u l=0.13u ng=2      ; under 250 Ohm at ss -40 C
xwsense SENSE VSS cparasitic c=3f                             ; route to the pin

* START CAPACITOR
* The top plate waits at VSS while R1 shorts Cint1 and joins the summing node only in phi2
* of cycle 0 (K2). The bottom plate then steps from VREF to VSS (S1D, a delayed copy of K2),
* so Cs1 = 0.6 Cint1 sets V1 to 0.6 VREF whatever the op-amp floor was in reset.
xcs1a CS1T CS1B cap_cmim w=43.2e-6 l=43.2e-6                ; three 2.8 pF plates
xcs1b CS1T CS1B cap_cmim w=43.2e-6 l=43.2e-6
xcs1c CS1T CS1B cap_cmim w=43.2e-6 l=43.2e-6
xcs1sum CS1T K2 SUM VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; near VSS, so NMOS alone
xcs1gnd CS1T K2_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1    ; holds the plate outside the join
xcs1up CS1B S1D_N VREF VDD sg13_lv_pmos w=8u l=0.13u ng=4   ; 8.4 pF back to VREF within phi1 of back-to-back reset cycles
xcs1dn CS1B S1D_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   ; 20 ns fall, about the slew of op-amp 1
xwcs1 CS1B VSS cparasitic c=60f                             ; bottom plate and route

* TRIM ARRAYS
* Both arrays share one top-plate node, grounded in phi1 and in cycle 0.
xoffset TOP VREF P1D P1D_N P2D P2D_N OFFSET5 OFFSET4 OFFSET3 OFFSET2 OFFSET1 OFFSET0 VDD VSS cdc_offset_array
xref TOP VREF P1D P2D BIT BIT_N GAIN3 GAIN2 GAIN1 GAIN0 VDD VSS cdc_ref_array
xtopsum TOP X2 SUM VSS sg13_lv_nmos w=4u l=0.13u ng=2    ; 4.75 pF settles in under 2 ns
xtopgnd TOP G VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2        ; same as the transfer switch
.ends cdc_int1_net
