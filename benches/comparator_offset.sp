comparator input offset and hysteresis from a slow ramp across the threshold
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period=195.3125n vth={0.589*vref} span=30m cycles=150
.param t_up={2*period} t_top={t_up+cycles*period} t_down={t_top+cycles*period}

* SUPPLY AND STROBE
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
* The pulse reaches the kit inverter through 0.3 ns of RC. With the pulse's corners at the
* inverter input, some mismatch samples stopped with 'timestep too small' at its output.
rclk clk_src clk_rc 1k
cclk clk_rc 0 0.3p
xclk clk_b clk_rc vdd 0 sg13g2_inv_1
xstrobe p1 clk_b vdd 0 sg13g2_inv_2

* THRESHOLD AS THE BIAS DIVIDER GIVES IT
vth vth_src 0 {vth}
xrth vth_src inp 0 rppd w=0.5e-6 l=138e-6 b=0 m=1
xcth inp 0 cap_cmim w=36e-6 l=36e-6 m=1

* INTEGRATOR 2 OUTPUT
* A ramp up and back down across the threshold, 0.4 mV a cycle, through the output
* resistance and capacitance of integrator 2
vinn inn_src 0 pwl(0 {vth-span} {t_up} {vth-span} {t_top} {vth+span} {t_down} {vth-span})
xrinn inn_src inn 0 rppd w=1e-6 l=8e-6 b=0 m=1
xcint inn 0 cap_cmim w=50e-6 l=52e-6 m=1

* DEVICE UNDER TEST AND ITS LOAD
xdut inp inn p1 q q_n vdd 0 cdc_comparator
xload1 q_load q vdd 0 sg13g2_buf_1
xload2 q_n_load q_n vdd 0 sg13g2_buf_1

* The latch would sit metastable after the operating point, so it starts with Q high.
.ic v(q)={vdd} v(q_n)=0

.csparam vsupply={vdd} vth_v={vth} period_v={period} t_top_v={t_top} t_down_v={t_down}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(q) v(inn) v(p1)
tran 1n $&t_down_v

* Q falls once INN has passed INP plus the offset on the way up, and rises again on the way
* down. The input that decided is the one at the strobe before each edge.
let half = vsupply / 2
let t_fall = -1
let t_rise = -1
meas tran t_fall when v(q)=$&half fall=1
meas tran t_rise when v(q)=$&half rise=1
if t_fall le 0 or t_rise le t_fall or t_fall ge t_top_v or t_rise le t_top_v
  echo "error: Q did not fall on the way up and rise on the way down"
  quit 2
end
let strobe_fall = -1
let strobe_rise = -1
meas tran strobe_fall when v(p1)=$&half rise=last to=$&t_fall
meas tran strobe_rise when v(p1)=$&half rise=last to=$&t_rise
let trip_up = 1
let trip_down = 1
meas tran trip_up find v(inn) at=$&strobe_fall
meas tran trip_down find v(inn) at=$&strobe_rise
if strobe_fall le 0 or strobe_rise le strobe_fall
  echo "error: no strobe before a decision"
  quit 2
end
let offset_mv = ((trip_up + trip_down) / 2 - vth_v) * 1e3
let hysteresis_mv = (trip_up - trip_down) * 1e3
let decision_ns = (t_fall - strobe_fall) * 1e9
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "decision_ns = $&decision_ns"
.endc
.end
