converter logic in Icarus through d_cosim, 200 cycles at 5.12 MHz
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period=195.3125n

* SUPPLY AND STIMULUS
vdd vdd 0 {vdd}
vclk clk_src 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
xclk clk clk_src vdd 0 sg13g2_inv_1
* the asynchronous reset must span a rising and a falling CLK edge, because Icarus
* starts with RST_N already low and so never sees its falling edge
vrst rst_src 0 pwl(0 0 250n 0 251n {vdd})
xrst rst_n rst_src vdd 0 sg13g2_buf_1

* comparator stand-in: a toggle flip-flop gives alternating bits
xtoggle bit bit_n clk bit_n rst_n vdd 0 sg13g2_dfrbp_1

* INTO THE LOGIC
xbi1 clk_b clk vdd 0 sg13g2_buf_1
xbi2 rst_n_b rst_n vdd 0 sg13g2_buf_1
xbi3 en_b vdd vdd 0 sg13g2_buf_1
xbi4 start_b vdd vdd 0 sg13g2_buf_1
xbi5 bit_b bit vdd 0 sg13g2_buf_1
ain [clk_b rst_n_b en_b start_b bit_b] [clk_d rst_n_d en_d start_d bit_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* LOGIC
alogic [clk_d rst_n_d en_d start_d bit_d]
+ [park1_d park2_d bit_out_d frame_bit_d
+  data15_d data14_d data13_d data12_d data11_d data10_d data9_d data8_d
+  data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d] logic
* ngspice lowercases sim_args, so the compiled logic is copied into the run folder
* (cdc.logic.place) and named without a path.
.model logic d_cosim simulation="ivlng" sim_args=["cdc_logic.vvp"] delay=20p

* OUT OF THE LOGIC
aout [park1_d park2_d bit_out_d frame_bit_d valid_d] [park1_a park2_a bit_out_a frame_bit_a valid_a] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xbo1 park1 park1_a vdd 0 sg13g2_buf_2
xbo2 park2 park2_a vdd 0 sg13g2_buf_2
xbo3 bit_out bit_out_a vdd 0 sg13g2_buf_1
xbo4 frame_bit frame_bit_a vdd 0 sg13g2_buf_1
xbo5 valid valid_a vdd 0 sg13g2_buf_1
cl1 park1 0 20f
cl2 park2 0 20f

* data word read out without buffers, it has no analog load
adata [data15_d data14_d data13_d data12_d data11_d data10_d data9_d data8_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d]
+ [data15 data14 data13 data12 data11 data10 data9 data8
+  data7 data6 data5 data4 data3 data2 data1 data0] from_logic

.control
set num_threads=1
option method=gear reltol=1e-4
save vdd clk park1 park2 bit_out frame_bit valid data0 data1 data2 data3 data4 data5 data6 data7
+ data8 data9 data10 data11 data12 data13 data14 data15
tran 10n 39.2u

* CYCLE REFERENCE
let period = 195.3125e-9
let half = v(vdd)[0] / 2
meas tran t_clk when v(clk)=$&half rise=2
meas tran t_park2_fall1 when v(park2)=$&half fall=1
meas tran t_park2_fall2 when v(park2)=$&half fall=2
meas tran t_park1_fall1 when v(park1)=$&half fall=1
let wait_cycles = (t_park2_fall1 - t_clk) / period - 1
let frame_cycles = (t_park2_fall2 - t_park2_fall1) / period
let park1_lead_cycles = (t_park2_fall1 - t_park1_fall1) / period
echo "wait_cycles = $&wait_cycles"
echo "frame_cycles = $&frame_cycles"
echo "park1_lead_cycles = $&park1_lead_cycles"

* VALID PULSES AND WORD
let rising = (v(valid) gt half)
let samples = length(rising)
let steps = rising[1,samples-1] - rising[0,samples-2]
let valid_pulses = mean(steps gt 0) * (samples - 1)
meas tran t_valid when v(valid)=$&half rise=last
echo "valid_pulses = $&valid_pulses"
let data = 0
let weight = 1
let b = 0
repeat 16
  let sample = t_valid + period / 2
  meas tran level find v(data$&b) at=$&sample
  let data = data + weight * (level gt half)
  let weight = weight * 2
  let b = b + 1
end
echo "data = $&data"

* WORD FROM THE CAPTURED BITS
* sample BIT and FRAME_BIT late in phi2, where both are settled
let bits_word = 0
let counted = 0
let k = 0
let c = 0
repeat 199
  let sample = t_clk + c * period + 0.9 * period
  meas tran framed find v(frame_bit) at=$&sample
  meas tran level find v(bit_out) at=$&sample
  if framed gt half
    if counted lt 127
      let bits_word = bits_word + (128 - counted) * (level gt half)
      let counted = counted + 1
    end
  end
  let c = c + 1
end
echo "bits_counted = $&counted"
echo "bits_word = $&bits_word"
rusage time
.endc
.end
