* second-order incremental modulator: both integrators, comparator, clocks and bias

.subckt cdc_modulator SENSE VREF CLK PARK1 PARK2 EN OFFSET5 OFFSET4 OFFSET3 OFFSET2 OFFSET1
+ OFFSET0 GAIN3 GAIN2 GAIN1 GAIN0 BIT VDD VSS

* BIAS AND CLOCKS
xbias EN VREF IBP1 IBP2 VTH VDD VSS cdc_bias
xclock CLK PARK1 PARK2 P1 P1_N P2 P2_N P1D P1D_N P2D P2D_N R1 R1_N S1D S1D_N X2 X2_N G G_N
+ K2 K2_N VDD VSS cdc_clockgen

* INTEGRATORS
xint1 V1 SENSE VREF P1 P1_N P2 P2_N P1D P1D_N P2D P2D_N R1 R1_N S1D S1D_N X2 X2_N G G_N
+ K2 K2_N BIT BIT_N OFFSET5 OFFSET4 OFFSET3 OFFSET2 OFFSET1 OFFSET0 GAIN3 GAIN2 GAIN1 GAIN0
+ IBP1 VDD VSS cdc_int1
xint2 V2 V1 VREF P1 P1_N P2 P2_N P1D P1D_N P2D P2D_N R1 R1_N S1D S1D_N X2 X2_N G G_N
+ K2 K2_N BIT BIT_N IBP2 VDD VSS cdc_int2

* QUANTIZER
* BIT = 1 (y = +1) while V2 lies below the start level, that is x2 > 0
xcomp VTH V2 P1 BIT BIT_N VDD VSS cdc_comparator

* VREF DECOUPLING
* 30 pF holds VREF while the sensor and both arrays precharge from it
xdecap1 VREF VSS cap_cmim w=50e-6 l=50e-6
xdecap2 VREF VSS cap_cmim w=50e-6 l=50e-6
xdecap3 VREF VSS cap_cmim w=50e-6 l=50e-6
xdecap4 VREF VSS cap_cmim w=50e-6 l=50e-6
xdecap5 VREF VSS cap_cmim w=50e-6 l=50e-6
xdecap6 VREF VSS cap_cmim w=50e-6 l=50e-6
xdecap7 VREF VSS cap_cmim w=50e-6 l=50e-6
xdecap8 VREF VSS cap_cmim w=50e-6 l=50e-6
.ends cdc_modulator
