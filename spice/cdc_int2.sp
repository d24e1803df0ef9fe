* integrator 2: switch and capacitor network closed around op-amp 2

.subckt cdc_int2 V2 V1 VREF P1 P1_N P2 P2_N P1D P1D_N P2D P2D_N R1 R1_N S1D S1D_N
+ X2 X2_N G G_N K2 K2_N BIT BIT_N IBP VDD VSS
xnet SUM V2 V1 VREF P1 P1_N P2 P2_N P1D P1D_N P2D P2D_N R1 R1_N S1D S1D_N X2 X2_N G G_N
+ K2 K2_N BIT BIT_N VDD VSS cdc_int2_net
xamp VSS SUM V2 IBP VDD VSS cdc_opamp2
.ends cdc_int2
