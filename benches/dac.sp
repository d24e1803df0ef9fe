reference DAC packet for both bits, with the clock generator's phases
.include $ROOT/benches/charge_meter.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period=195.3125n

* SUPPLIES AND CLOCK
vdd vdd 0 pwl(0 0 0.2u {vdd})
vref vref_src 0 pwl(0 0 0.2u {vref})
rref vref_src vref 100
xdecap vref 0 cap_cmim w=50e-6 l=50e-6
vclk clk_src 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
xclk clk clk_src vdd 0 sg13g2_inv_1
rpark1 park1 0 1k
rpark2 park2 0 1k
xclock clk park1 park2 p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n r1 r1_n s1d s1d_n x2 x2_n g g_n
+ k2 k2_n vdd 0 cdc_clockgen

* ONE ARRAY FOR EACH BIT
* The summing node is held at VSS by a 0 V meter; the top-plate switches are those of
* integrator 1.
xdacp topp vref p1d p2d vdd 0 0 vdd vdd vdd vdd 0 cdc_ref_array
xsump topp x2 sump 0 sg13_lv_nmos w=4u l=0.13u ng=2
xgndp topp g 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xqp sump 0 qp charge_meter
xdacm topm vref p1d p2d 0 vdd 0 vdd vdd vdd vdd 0 cdc_ref_array
xsumm topm x2 summ 0 sg13_lv_nmos w=4u l=0.13u ng=2
xgndm topm g 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xqm summ 0 qm charge_meter

* KIT CAPACITANCE OF THE NOMINAL CODE
vstep step 0 pwl(0 0 0.3u 0 0.301u {vref})
xqfr step fr_top qfr charge_meter
xfrr fr_top 0 cap_cmim w=19.27e-6 l=19.27e-6
xqur step ur_top qur charge_meter
xurr ur_top 0 cap_cmim w=3.48e-6 l=3.48e-6
.csparam vref_v={vref}

.control
set num_threads=1
set xtrtol=7
option method=gear reltol=1e-4
save clk x2 qp qm qfr qur
tran 0.5n 1.6u

meas tran q_fr find v(qfr) at=0.45u
meas tran q_ur find v(qur) at=0.45u
let cref_ff = (2 * abs(q_fr) + 7 * abs(q_ur)) / vref_v * 1e15

* PACKET OF ONE PHI2
* The window opens at the sixth falling CLK edge and closes 20 ns after X2 has opened
* the top plates from the summing nodes, so that the charge of the opening switches is
* counted with the packet.
let t_start = -1
let t_x2 = -1
meas tran t_start when v(clk)=0.6 fall=6
meas tran t_x2 when v(x2)=0.6 fall=1 from=t_start
if t_start lt 0 or t_x2 lt t_start
  echo "error: CLK or X2 edge not found"
  quit 2
end
let t_stop = t_x2 + 20e-9
meas tran qp_start find v(qp) at=t_start
meas tran qp_stop find v(qp) at=t_stop
meas tran qm_start find v(qm) at=t_start
meas tran qm_stop find v(qm) at=t_stop
let q_plus = qp_stop - qp_start
let q_minus = qm_stop - qm_start
let q_plus_fc = q_plus * 1e15
let q_minus_fc = q_minus * 1e15
let asym_pct = 100 * abs(q_plus + q_minus) / (cref_ff * 1e-15 * vref_v)
let gain_pct = 100 * (q_minus - q_plus) / (2 * cref_ff * 1e-15 * vref_v)

echo "cref_ff = $&cref_ff"
echo "q_plus_fc = $&q_plus_fc"
echo "q_minus_fc = $&q_minus_fc"
echo "packet_pct = $&gain_pct"
echo "asym_pct = $&asym_pct"
rusage totalcputime
.endc
.end
