integrator 1 charge error per cycle, start level, summing-node offset and plate dips
.include $ROOT/benches/charge_meter.sp
.include $ROOT/spice/cdc_int1_net.sp
.include $ROOT/spice/cdc_int1.sp
.include $ROOT/spice/cdc_int2_net.sp
.include $ROOT/spice/cdc_int2.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period=195.3125n half={period/2}
.param span=0
.param cbase=2p cpar=0.5p
.param t0=1u
.param t1={t0+period}

* BIT PATTERN
* One bit per cycle after the reset cycle (1 is y = +1), chosen so that V1 stays within
* 0.3 to 0.8 V at each span. Every pattern holds both bits from cycle 2 on.
.param b1={span<0.25 ? 0 : 1}
.param b2={span<0.75 ? 1 : 0}
.param b3={span<0.25 ? 0 : (span<0.75 ? 1 : 1)}
.param b4={span<0.25 ? 0 : (span<0.75 ? 0 : 1)}
.param b5={span<0.25 ? 0 : 1}
.param b6={span<0.25 ? 1 : (span<0.75 ? 0 : 1)}
.param b7={span<0.25 ? 0 : (span<0.75 ? 1 : 1)}

* SUPPLIES AND REFERENCE
vsup vdd_src 0 pwl(0 0 0.3u {vdd})
rsup vdd_src vdd 0.2
vref_src vref_in 0 pwl(0 0 0.3u {vref})
rref vref_in vref 100
xdecap1 vref 0 cap_cmim w=50e-6 l=50e-6
xdecap2 vref 0 cap_cmim w=50e-6 l=50e-6
xdecap3 vref 0 cap_cmim w=50e-6 l=50e-6
xdecap4 vref 0 cap_cmim w=50e-6 l=50e-6
xdecap5 vref 0 cap_cmim w=50e-6 l=50e-6
xdecap6 vref 0 cap_cmim w=50e-6 l=50e-6
xdecap7 vref 0 cap_cmim w=50e-6 l=50e-6
xdecap8 vref 0 cap_cmim w=50e-6 l=50e-6

* SENSOR
.param csense={cbase+span*2p}
.param wsense={(-0.16 + sqrt(0.0256 + 6*csense*1e15))/3*1e-6}
.param wpar={(-0.16 + sqrt(0.0256 + 6*cpar*1e15))/3*1e-6}
.param rsense=1k
.param lsense={(rsense-70)/260*1.006e-6}    ; rppd, 260 Ohm a square and 35 Ohm a head
xcx sensor_plate 0 cap_cmim w={wsense} l={wsense}
xrs sense sensor_plate 0 rppd w=1e-6 l={lsense} m=1 b=0
xcp sense 0 cap_cmim w={wpar} l={wpar}

* CLOCK
* CLK stays high until the middle of cycle 0, so integrator 1 is reset while the bias starts.
vclk clk_src 0 pulse(0 {vdd} {t0+half} 1n 1n {half-1n} {period})
xclk clk clk_src vdd 0 sg13g2_inv_1

* CONTROL OUTPUTS
* PARK1 falls 1.5 ns after the falling edge of cycle 0 and PARK2 1.5 ns after the rising
* edge that starts cycle 1, as the control launches them.
vpark1 park1_src 0 pwl(0 0 0.3u {vdd} {t0+half+1.5n} {vdd} {t0+half+2.5n} 0)
vpark2 park2_src 0 pwl(0 0 0.3u {vdd} {t1+1.5n} {vdd} {t1+2.5n} 0)
xbpark1 park1 park1_src vdd 0 sg13g2_buf_2
xbpark2 park2 park2_src vdd 0 sg13g2_buf_2
xben en vdd vdd 0 sg13g2_buf_1

* BIT
* Each bit settles 15 ns into phi1 of its cycle, about where the comparator latch sets it.
.param tb1={t1+15n} tb2={tb1+period} tb3={tb2+period} tb4={tb3+period}
.param tb5={tb4+period} tb6={tb5+period} tb7={tb6+period}
vbit bit_src 0 pwl(0 0 0.3u 0 {tb1} 0 {tb1+1n} {b1*vdd} {tb2} {b1*vdd} {tb2+1n} {b2*vdd}
+ {tb3} {b2*vdd} {tb3+1n} {b3*vdd} {tb4} {b3*vdd} {tb4+1n} {b4*vdd} {tb5} {b4*vdd}
+ {tb5+1n} {b5*vdd} {tb6} {b5*vdd} {tb6+1n} {b6*vdd} {tb7} {b6*vdd} {tb7+1n} {b7*vdd})
vbitn bit_n_src 0 pwl(0 0 0.3u {vdd} {tb1} {vdd} {tb1+1n} {(1-b1)*vdd} {tb2} {(1-b1)*vdd}
+ {tb2+1n} {(1-b2)*vdd} {tb3} {(1-b2)*vdd} {tb3+1n} {(1-b3)*vdd} {tb4} {(1-b3)*vdd}
+ {tb4+1n} {(1-b4)*vdd} {tb5} {(1-b4)*vdd} {tb5+1n} {(1-b5)*vdd} {tb6} {(1-b5)*vdd}
+ {tb6+1n} {(1-b6)*vdd} {tb7} {(1-b6)*vdd} {tb7+1n} {(1-b7)*vdd})
xbbit bit bit_src vdd 0 sg13g2_buf_2
xbbitn bit_n bit_n_src vdd 0 sg13g2_buf_2

* CODES: OFFSET 29, GAIN 7
roff5 offset5 0 1k
roff4 offset4 vdd 1k
roff3 offset3 vdd 1k
roff2 offset2 vdd 1k
roff1 offset1 0 1k
roff0 offset0 vdd 1k
rgain3 gain3 0 1k
rgain2 gain2 vdd 1k
rgain1 gain1 vdd 1k
rgain0 gain0 vdd 1k

* BIAS AND CLOCK GENERATOR
xbias en vref ibp1 ibp2 vth vdd 0 cdc_bias
xclockgen clk park1 park2 p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n r1 r1_n s1d s1d_n x2 x2_n g g_n
+ k2 k2_n vdd 0 cdc_clockgen

* INTEGRATORS
* Integrator 2 loads V1 and the phases as in the modulator. The comparator is left out,
* because the bits are set by the bench.
xint1 v1 sense vref p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n r1 r1_n s1d s1d_n x2 x2_n g g_n
+ k2 k2_n bit bit_n offset5 offset4 offset3 offset2 offset1 offset0 gain3 gain2 gain1 gain0
+ ibp1 vdd 0 cdc_int1
xint2 v2 v1 vref p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n r1 r1_n s1d s1d_n x2 x2_n g g_n
+ k2 k2_n bit bit_n ibp2 vdd 0 cdc_int2
xcomp_load v2 0 cap_cmim w=5e-6 l=5e-6

* KIT CAPACITANCES AT THIS CORNER
* Bare replicas stepped by VREF before the reset cycle. Counts as in the cells: offset
* array 4 plates of 19.1 um and 29 units of 5.42 um, reference array 2 plates of 19.27 um
* and 7 units of 3.48 um, Cint1 4 plates of 48.3 um, C3 25.77 um and Cls 19.9 um.
vstep step 0 pwl(0 0 0.4u 0 0.41u {vref})
xqcx step cx_top qcx charge_meter
xcxr cx_top 0 cap_cmim w={wsense} l={wsense}
xqcp step cp_top qcp charge_meter
xcpr cp_top 0 cap_cmim w={wpar} l={wpar}
xqfo step fo_top qfo charge_meter
xfor fo_top 0 cap_cmim w=19.1e-6 l=19.1e-6
xquo step uo_top quo charge_meter
xuor uo_top 0 cap_cmim w=5.42e-6 l=5.42e-6
xqfr step fr_top qfr charge_meter
xfrr fr_top 0 cap_cmim w=19.27e-6 l=19.27e-6
xqur step ur_top qur charge_meter
xurr ur_top 0 cap_cmim w=3.48e-6 l=3.48e-6
xqci step ci_top qci charge_meter
xcir ci_top 0 cap_cmim w=48.3e-6 l=48.3e-6
xqc3 step c3_top qc3 charge_meter
xc3r c3_top 0 cap_cmim w=25.77e-6 l=25.77e-6
xqcl step cl_top qcl charge_meter
xclr cl_top 0 cap_cmim w=19.9e-6 l=19.9e-6

.csparam vref_v={vref} vdd_v={vdd} t1_v={t1} period_v={period}
.csparam y1={2*b1-1} y2={2*b2-1} y3={2*b3-1} y4={2*b4-1} y5={2*b5-1} y6={2*b6-1} y7={2*b7-1}

.control
set num_threads=1
option method=gear reltol=1e-4
save clk v1 sense xint1.sum xint1.xnet.top qcx qcp qfo quo qfr qur qci qc3 qcl
let tstop = t1_v + 7 * period_v + 20e-9
tran 0.5n $&tstop 0 2n

* KIT CAPACITANCES
set ok = 1
foreach name cx cp fo uo fr ur ci c3 cl
  let q_$name = 0
  meas tran q_$name find v(q{$name}) at=0.6u
  if q_$name = 0
    set ok = 0
  end
end
let cx_ff = abs(q_cx) / vref_v * 1e15
let cp_ff = abs(q_cp) / vref_v * 1e15
let coff_ff = (4 * abs(q_fo) + 29 * abs(q_uo)) / vref_v * 1e15
let cref_ff = (2 * abs(q_fr) + 7 * abs(q_ur)) / vref_v * 1e15
let cint_ff = 4 * abs(q_ci) / vref_v * 1e15
let vzero = vref_v * abs(q_cl) / abs(q_c3)
let ratio_kit = (cx_ff + cp_ff - coff_ff) / cref_ff
let a1 = cref_ff / cint_ff
echo "cx_ff = $&cx_ff"
echo "cp_ff = $&cp_ff"
echo "coff_ff = $&coff_ff"
echo "cref_ff = $&cref_ff"
echo "cint_ff = $&cint_ff"
echo "ratio_kit = $&ratio_kit"

* CHARGE ON CINT1 AT THE END OF EVERY PHI2
* V1 and the summing node are read at the rising CLK edge, before X2 opens, and their
* difference is kept, because the summing node has not quite settled at slow. Index 0 is
* the reset cycle.
let mid = vdd_v / 2
let v1_end = vector(8)
let sum_end = vector(8)
let k = 0
while k le 7
  let t_edge = t1_v + k * period_v - 20e-9
  let v1_at = 1e3
  let sum_at = 1e3
  meas tran v1_at find v(v1) when v(clk)=$&mid rise=1 td=$&t_edge
  meas tran sum_at find v(xint1.sum) when v(clk)=$&mid rise=1 td=$&t_edge
  if v1_at > 10 or sum_at > 10
    set ok = 0
  end
  let v1_end[k] = v1_at - sum_at
  let sum_end[k] = sum_at
  let k = k + 1
end
let vstart = v1_end[0]
echo "vstart_v = $&vstart"
echo "vzero_v = $&vzero"

* CHARGE ERROR OF CYCLES 2 TO 7
* Cycle 1 is left out, because the X2 opening that ends the reset cycle is missing from it.
* The error is in fF of sensor capacitance, positive when the reading is high.
let y = vector(8)
let y[1] = y1
let y[2] = y2
let y[3] = y3
let y[4] = y4
let y[5] = y5
let y[6] = y6
let y[7] = y7
let up_sum = 0
let up_count = 0
let down_sum = 0
let down_count = 0
let offset_sum = 0
let k = 2
while k le 7
  let packet_ff = -(v1_end[k] - v1_end[k-1]) * cint_ff / vref_v
  let error_ff = packet_ff - (cx_ff + cp_ff - coff_ff - y[k] * cref_ff)
  echo "error_cycle{$&k}_ff = $&error_ff"
  if y[k] > 0
    let up_sum = up_sum + error_ff
    let up_count = up_count + 1
  else
    let down_sum = down_sum + error_ff
    let down_count = down_count + 1
  end
  let offset_sum = offset_sum + sum_end[k]
  let k = k + 1
end
if up_count = 0 or down_count = 0
  set ok = 0
  let up_count = 1
  let down_count = 1
end
let error_up_ff = up_sum / up_count
let error_down_ff = down_sum / down_count
let offset_mv = offset_sum / 6 * 1e3

* Every plate that meets the summing node ends phi2 at its voltage, not at VSS.
let offset_ff = -offset_mv * 1e-3 * (cx_ff + cp_ff + coff_ff + cref_ff) / vref_v
echo "error_up_ff = $&error_up_ff"
echo "error_down_ff = $&error_down_ff"
echo "offset_mv = $&offset_mv"
echo "offset_ff = $&offset_ff"

* READING ERROR THAT THESE CYCLES PREDICT
* The start level acts as x1[0] = (vzero - vstart) / VREF, which moves r by x1[0] / (a1 N / 2).
let density = (1 + ratio_kit) / 2
let cycle_ff = density * error_up_ff + (1 - density) * error_down_ff
let start_r = (vzero - vstart) / vref_v / (a1 * 127 / 2)
let start_pct = start_r / 2 * 100
let cycle_pct = cycle_ff / cref_ff / 2 * 100
let predicted_pct = start_pct + cycle_pct
echo "start_pct = $&start_pct"
echo "cycle_pct = $&cycle_pct"
echo "predicted_pct = $&predicted_pct"

* LOWEST SUMMING NODE, TOP PLATE AND SENSE, CYCLES 1 TO 7
let t_from = t1_v
meas tran sum_min min v(xint1.sum) from=$&t_from to=$&tstop
meas tran top_min min v(xint1.xnet.top) from=$&t_from to=$&tstop
meas tran sense_min min v(sense) from=$&t_from to=$&tstop
meas tran sum_max max v(xint1.sum) from=$&t_from to=$&tstop
meas tran v1_max max v(v1) from=$&t_from to=$&tstop
let t_reset = t1_v - period_v / 2
meas tran sum_reset_min min v(xint1.sum) from=$&t_reset to=$&t1_v
let sum_min_mv = sum_min * 1e3
let sum_reset_min_mv = sum_reset_min * 1e3
let top_min_mv = top_min * 1e3
let sense_min_mv = sense_min * 1e3
let sum_max_mv = sum_max * 1e3
let node_min_mv = sum_min_mv
if top_min_mv < node_min_mv
  let node_min_mv = top_min_mv
end
if sense_min_mv < node_min_mv
  let node_min_mv = sense_min_mv
end
echo "sum_min_mv = $&sum_min_mv"
echo "top_min_mv = $&top_min_mv"
echo "sense_min_mv = $&sense_min_mv"
echo "node_min_mv = $&node_min_mv"
echo "sum_max_mv = $&sum_max_mv"
echo "sum_reset_min_mv = $&sum_reset_min_mv"
echo "v1_max_v = $&v1_max"
if $ok = 0
  echo "int1_charge: a measure failed"
  quit 2
end
rusage totalcputime
.endc
.end
