capacitance at SENSE of the drawn integrator 1 with both sensor switches open
.include $ROOT/build/xschem/cdc_bias.spice

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vref_src vref_in 0 {vref}
xrref vref_in vref 0 rppd w=2u l=0.7u m=1 b=0
xcref vref 0 cap_cmim w=81.6u l=81.6u m=1

* BIAS
xbias vdd vref ibp ibp_other vth vdd 0 cdc_bias
xmother ibp_other ibp_other vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1

* INTEGRATOR 1
xint v1 sense vref p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n r1 r1_n s1d s1d_n x2 x2_n g g_n k2 k2_n
+ bit bit_n off5 off4 off3 off2 off1 off0 gain3 gain2 gain1 gain0 ibp vdd 0 cdc_int1

* SENSE held through 1 kOhm
vsense sense_src 0 dc 0 ac 1
xrsense sense_src sense 0 rppd w=0.5u l=1.7u m=1 b=0

* PHI2 LEVELS WITH THE SENSOR SWITCH OPEN, BIT = 1
xr_p2 vdd p2 0 rppd w=0.5u l=1.7u m=1 b=0
xr_p2d vdd p2d 0 rppd w=0.5u l=1.7u m=1 b=0
xr_x2 0 x2 0 rppd w=0.5u l=1.7u m=1 b=0
xr_p1n vdd p1_n 0 rppd w=0.5u l=1.7u m=1 b=0
xr_p1dn vdd p1d_n 0 rppd w=0.5u l=1.7u m=1 b=0
xr_gn vdd g_n 0 rppd w=0.5u l=1.7u m=1 b=0
xr_r1n vdd r1_n 0 rppd w=0.5u l=1.7u m=1 b=0
xr_s1dn vdd s1d_n 0 rppd w=0.5u l=1.7u m=1 b=0
xr_k2n vdd k2_n 0 rppd w=0.5u l=1.7u m=1 b=0
xr_bit vdd bit 0 rppd w=0.5u l=1.7u m=1 b=0
xr_p1 0 p1 0 rppd w=0.5u l=1.7u m=1 b=0
xr_p1d 0 p1d 0 rppd w=0.5u l=1.7u m=1 b=0
xr_g 0 g 0 rppd w=0.5u l=1.7u m=1 b=0
xr_p2n 0 p2_n 0 rppd w=0.5u l=1.7u m=1 b=0
xr_p2dn 0 p2d_n 0 rppd w=0.5u l=1.7u m=1 b=0
xr_x2n vdd x2_n 0 rppd w=0.5u l=1.7u m=1 b=0
xr_r1 0 r1 0 rppd w=0.5u l=1.7u m=1 b=0
xr_s1d 0 s1d 0 rppd w=0.5u l=1.7u m=1 b=0
xr_k2 0 k2 0 rppd w=0.5u l=1.7u m=1 b=0
xr_bitn 0 bit_n 0 rppd w=0.5u l=1.7u m=1 b=0

* CODES: OFFSET 29, GAIN 7
xr_off5 0 off5 0 rppd w=0.5u l=1.7u m=1 b=0
xr_off4 vdd off4 0 rppd w=0.5u l=1.7u m=1 b=0
xr_off3 vdd off3 0 rppd w=0.5u l=1.7u m=1 b=0
xr_off2 vdd off2 0 rppd w=0.5u l=1.7u m=1 b=0
xr_off1 0 off1 0 rppd w=0.5u l=1.7u m=1 b=0
xr_off0 vdd off0 0 rppd w=0.5u l=1.7u m=1 b=0
xr_gain3 0 gain3 0 rppd w=0.5u l=1.7u m=1 b=0
xr_gain2 vdd gain2 0 rppd w=0.5u l=1.7u m=1 b=0
xr_gain1 vdd gain1 0 rppd w=0.5u l=1.7u m=1 b=0
xr_gain0 vdd gain0 0 rppd w=0.5u l=1.7u m=1 b=0

.control
set num_threads=1
* rshunt gives the floating plates a DC path
option method=gear reltol=1e-4 rshunt=1e9
* The junctions change with the level, so the figure is the charge taken
* from 0 to VREF over VREF: Simpson's rule on five small-signal points.
op
let top_level = v(vref)
set top = $&top_level
foreach k 0 1 2 3 4
  let level = $k*$top/4
  alter vsense dc=$&level
  op
  ac lin 1 1e6 1e6
  let c = imag(-i(vsense)/v(sense))/(2*pi*1e6)
  set c$k = $&c
end
let sense_ff = ($c0 + 4*$c1 + 2*$c2 + 4*$c3 + $c4)/12*1e15
echo "sense_ff = $&sense_ff"
.endc
.end
