* integrator 1: switch and capacitor network closed around op-amp 1

.subckt cdc_int1 V1 SENSE VREF P1 P1_N P2 P2_N P1D P1D_N P2D P2D_N R1 R1_N S1D S1D_N
+ X2 X2_N G G_N K2 K2_N BIT BIT_N OFFSET5 OFFSET4 OFFSET3 OFFSET2 OFFSET1 OFFSET0
+ GAIN3 GAIN2 GAIN1 GAIN0 IBP VDD VSS
xnet SUM V1 SENSE VREF P1 P1_N P2 P2_N P1D P1D_N P2D P2D_N R1 R1_N S1D S1D_N X2 X2_N G G_N
+ K2 K2_N BIT BIT_N OFFSET5 OFFSET4 OFFSET3 OFFSET2 OFFSET1 OFFSET0 GAIN3 GAIN2 GAIN1 GAIN0
+ VDD VSS cdc_int1_net
xamp VSS SUM V1 IBP VDD VSS cdc_opamp1     ; input pair biased at ground
.ends cdc_int1
