input offset of both op-amps at the integrator start level
.param vstart={0.6*vref}

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vref_src vref_in 0 {vref}
xrref vref_in vref 0 rppd w=2u l=0.7u b=0 m=1
xcref vref 0 cap_cmim w=50u l=50u m=1
xbias vdd vref ibp1 ibp2 vth vdd 0 cdc_bias

* OP-AMPS
* The non-inverting input sits at VSS, as in the integrators. The inverting input is swept
* through a resistor, and each output carries its integrating and sampling capacitors.
vinn1 inn1_src 0 0
xrinn1 inn1_src inn1 0 rppd w=0.5u l=1.7u b=0 m=1
xamp1 0 inn1 out1 ibp1 vdd 0 cdc_opamp1
xcint1 inn1 out1 cap_cmim w=48.3u l=48.3u m=1
xc3 out1 0 cap_cmim w=25.77u l=25.77u m=1
vinn2 inn2_src 0 0
xrinn2 inn2_src inn2 0 rppd w=0.5u l=1.7u b=0 m=1
xamp2 0 inn2 out2 ibp2 vdd 0 cdc_opamp2
xcint2 inn2 out2 cap_cmim w=51.6u l=51.6u m=1
xccomp out2 0 cap_cmim w=3.6u l=3.6u m=1

.csparam vstart_v={vstart}

.control
set num_threads=1
option method=gear reltol=1e-4

* A failed measure keeps its old value, so each starts from a value that no sweep reaches.
let offset1 = 1
let offset2 = 1
dc vinn1 -20m 20m 10u
meas dc offset1 when v(out1)=$&vstart_v
dc vinn2 -20m 20m 10u
meas dc offset2 when v(out2)=$&vstart_v
if abs(offset1) ge 0.02 or abs(offset2) ge 0.02
  echo "error: an output never crosses the start level"
  quit 2
end

* Offset as the integrator sees it: the summing-node voltage that holds the output at Vstart
let opamp1_offset_mv = offset1 * 1e3
let opamp2_offset_mv = offset2 * 1e3
echo "opamp1_offset_mv = $&opamp1_offset_mv"
echo "opamp2_offset_mv = $&opamp2_offset_mv"
.endc
.end
