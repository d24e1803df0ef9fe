conversion of one or more frames on transistors, control logic in Icarus
.include $ROOT/benches/charge_meter.sp
.include $ROOT/spice/cdc_int2_net.sp
.include $ROOT/spice/cdc_int2.sp
.include $ROOT/spice/cdc_modulator.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period=195.3125n
.param span=0.5
.param cbase=2p
.param cpar=0.5p
.param cextra=0
.param rsense=1k
.param frames=1
.param wait=8

* SUPPLIES
* Every rail ramps up from zero in 0.5 us, so the operating point is the trivial one
* and the bias start-up is exercised. The macro's analog and logic rails are
* measured apart from the bench drivers.
vana vdd_src 0 pwl(0 0 0.5u {vdd})
rana vdd_src vdda 0.2
vdig vddd_src 0 pwl(0 0 0.5u {vdd})
rdig vddd_src vddd 0.2
vbench vddb 0 pwl(0 0 0.5u {vdd})
vref vref_src 0 pwl(0 0 0.5u {vref})
rref vref_src vref 100

* SENSOR
* Cx = Cbase + span x 2 pF through rsense, 0.5 pF of parasitic at the pin. cextra adds
* to the parasitic, so its kit value is counted in cp_ff.
.param csense={cbase+span*2p}
.param wsense={(-0.16 + sqrt(0.0256 + 6*csense*1e15))/3*1e-6}
.param wpar={(-0.16 + sqrt(0.0256 + 6*(cpar+cextra)*1e15))/3*1e-6}
.param lsense={(rsense-70)/260*1.006e-6}    ; rppd, 260 Ohm a square and 35 Ohm a head
xcx sensor_cap 0 cap_cmim w={wsense} l={wsense}
xrs sense sensor_cap 0 rppd w=1e-6 l={lsense}
xcp sense 0 cap_cmim w={wpar} l={wpar}

* CLOCK AND CONTROL PINS
* The kit inverter takes the clock source through 0.3 ns of RC. Runs at fast stopped 0.3 to
* 0.4 ns into a rising edge of the bare 1 ns ramp, where this inverter switches.
vclk clk_src 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
rclk clk_src clk_rc 1k
cclk clk_rc 0 0.3p
xclk clk clk_rc vddb 0 sg13g2_inv_1
vrst rst_src 0 pwl(0 0 1u 0 1.001u {vdd})
rrst rst_src rst_n 1k
ren vddb en 1k
rstart vddb start 1k
* nominal codes OFFSET = 29, GAIN = 7
roff5 offset5 0 1k
roff4 offset4 vddb 1k
roff3 offset3 vddb 1k
roff2 offset2 vddb 1k
roff1 offset1 0 1k
roff0 offset0 vddb 1k
rgain3 gain3 0 1k
rgain2 gain2 vddb 1k
rgain1 gain1 vddb 1k
rgain0 gain0 vddb 1k

* MODULATOR
xmod sense vref clk park1 park2 en offset5 offset4 offset3 offset2 offset1 offset0
+ gain3 gain2 gain1 gain0 bit vdda 0 cdc_modulator

* LOGIC
* The control runs from its RTL in Icarus. Kit buffers sit between the bridges and the
* modulator's own pins (CLK, BIT, PARK1, PARK2), so the modulator sees CMOS edges and
* loads. RST_N, EN and START reach the bridge through their source resistors.
xbi1 clk_b clk vddd 0 sg13g2_buf_1
xbi5 bit_b bit vddd 0 sg13g2_buf_1
ain [clk_b rst_n en start bit_b] [clk_d rst_n_d en_d start_d bit_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [clk_d rst_n_d en_d start_d bit_d]
+ [park1_d park2_d bit_out_d frame_bit_d
+  data15_d data14_d data13_d data12_d data11_d data10_d data9_d data8_d
+  data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d] logic
* The logic's 10 ps precision can stamp an output up to one tick before the analog time,
* so outputs leave 20 ps after their edge, never in the past.
* ngspice lowercases sim_args, so the compiled logic is copied into the run folder and
* named there without a path.
.model logic d_cosim simulation="ivlng" sim_args=["cdc_logic.vvp"] delay=20p
* Only PARK1 and PARK2 come back to the analog side. BIT_OUT, FRAME_BIT, VALID and DATA
* drive nothing of the modulator, and a bridge for BIT_OUT put an analog edge into the
* falling CLK edge of every frame cycle, the place where runs at fast stopped with a tiny step.
aout [park1_d park2_d] [park1_a park2_a] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xbo1 park1 park1_a vddd 0 sg13g2_buf_2
xbo2 park2 park2_a vddd 0 sg13g2_buf_2

* KIT CAPACITANCES AT THIS CORNER
* Bare capacitor replicas, stepped by VREF, give the charge ratio that the reading must
* match. The arrays are counted from their units at nominal codes (OFFSET 29: fixed part
* of four 19.1 um plates and 29 units of 5.42 um; GAIN 7: two 19.27 um plates and 7
* units of 3.48 um); tests/test_arrays.py holds these counts to the schematics.
vstep step 0 pwl(0 0 0.6u 0 0.61u {vref})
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
.csparam vref_v={vref}
.csparam vdd_v={vdd}
.csparam t_stop={1u+(wait+1+128*frames+1)*period}

.control
set num_threads=1
* SOLVER
* The bridges would cut trtol to 1 for the whole circuit and slow the run by a third, so
* xtrtol sets it. 8 saves a tenth of the Newton iterations against the default of 7, and
* 10 stopped at typical. Trapezoidal integration at reltol 3e-4 lands closer to a tight
* gear run than gear at 1e-4 does, in half the time. The conversion command retries a run
* that stops with 'timestep too small' with gear (note "Conversion run time").
set xtrtol=8
option method=trap reltol=3e-4 vntol=1e-5 abstol=1e-11
save clk bit park2
save qcx qcp qfo quo qfr qur
save xmod.v1 xmod.v2 xmod.xint1.sum i(vana) i(vdig)
tran 5n $&t_stop

* kit capacitances, charge over the VREF step
meas tran q_cx find v(qcx) at=0.75u
meas tran q_cp find v(qcp) at=0.75u
meas tran q_fo find v(qfo) at=0.75u
meas tran q_uo find v(quo) at=0.75u
meas tran q_fr find v(qfr) at=0.75u
meas tran q_ur find v(qur) at=0.75u
let cx_ff = abs(q_cx) / vref_v * 1e15
let cp_ff = abs(q_cp) / vref_v * 1e15
let coff_ff = (4 * abs(q_fo) + 29 * abs(q_uo)) / vref_v * 1e15
let cref_ff = (2 * abs(q_fr) + 7 * abs(q_ur)) / vref_v * 1e15
echo "vdd_v = $&vdd_v"
echo "cx_ff = $&cx_ff"
echo "cp_ff = $&cp_ff"
echo "coff_ff = $&coff_ff"
echo "cref_ff = $&cref_ff"

* integrator levels of the first frame, cycle 1 starts where PARK2 falls
let half = vdd_v / 2
meas tran t_cycle1 when v(park2)=half fall=1
let t_cycle21 = t_cycle1 + 20 * 195.3125e-9
let t_end = t_cycle1 + 127 * 195.3125e-9
meas tran v1_max max xmod.v1 from=t_cycle1 to=t_end
meas tran v1_min min xmod.v1 from=t_cycle1 to=t_end
meas tran v2_max max xmod.v2 from=t_cycle1 to=t_end
meas tran v2_min min xmod.v2 from=t_cycle1 to=t_end
meas tran v1_max_early max xmod.v1 from=t_cycle1 to=t_cycle21
meas tran v1_min_early min xmod.v1 from=t_cycle1 to=t_cycle21
meas tran v2_max_early max xmod.v2 from=t_cycle1 to=t_cycle21
meas tran v2_min_early min xmod.v2 from=t_cycle1 to=t_cycle21
meas tran sum1_min min xmod.xint1.sum from=t_cycle1 to=t_end
let t_frame = t_cycle1 - 195.3125e-9
let t_frame_end = t_frame + 128 * 195.3125e-9
meas tran i_ana avg i(vana) from=t_frame to=t_frame_end
meas tran i_dig avg i(vdig) from=t_frame to=t_frame_end
let analog_uw = -i_ana * vdd_v * 1e6
let interface_uw = -i_dig * vdd_v * 1e6
echo "analog_uw = $&analog_uw"
echo "interface_uw = $&interface_uw"

wrdata conversion.dat v(clk) v(bit) v(park2)
rusage time traniter tranpoints accept rejected
.endc
.end
