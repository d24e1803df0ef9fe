enable wait of the compiled logic under d_cosim
vclk clk 0 pulse(0 1.2 100n 1n 1n 96.6n 195.3125n)
vrst rst_n 0 pwl(0 0 250n 0 251n 1.2)
ven en 0 1.2
vstart start 0 1.2
vbit bit 0 0
ain [clk rst_n en start bit] [clk_d rst_n_d en_d start_d bit_d] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
alogic [clk_d rst_n_d en_d start_d bit_d]
+ [park1_d park2_d bit_out_d frame_bit_d
+  data15_d data14_d data13_d data12_d data11_d data10_d data9_d data8_d
+  data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["cdc_logic.vvp"] delay=20p
aout [park2_d] [park2] from_logic
.model from_logic dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p

.control
tran 10n 12u
let t_clk = -1
let t_park2 = -1
meas tran t_clk when v(clk)=0.6 rise=2
meas tran t_park2 when v(park2)=0.6 fall=1
let wait_cycles = (t_park2 - t_clk) / 195.3125e-9 - 1
echo "wait_cycles = $&wait_cycles"
.endc
.end
