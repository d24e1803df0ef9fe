supply current of the converter logic as kit cells over the enable wait and a few frame cycles
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/cdc_logic.spice
.param period=195.3125n
.param stop=3.5u
.csparam t_stop={stop}
.csparam vdd_v={vdd}

* SUPPLIES
* the logic has its own source, so that only its current is recorded
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* STIMULUS
vclk clk_src 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
xclk clk clk_src vdd 0 sg13g2_inv_4
vrst rst_src 0 pwl(0 0 250n 0 251n {vdd})
xrst rst_n rst_src vdd 0 sg13g2_buf_1

* bits.spice holds the bit source that the power command writes, one bit per rising
* CLK edge from edge wait + 1 on, each 20 ns after its edge
.include bits.spice
xbit bit bit_src vdd 0 sg13g2_buf_1

* LOGIC
xlogic clk rst_n vdd vdd bit park1 park2 bit_out frame_bit
+ data15 data14 data13 data12 data11 data10 data9 data8
+ data7 data6 data5 data4 data3 data2 data1 data0 valid vdd_logic 0 cdc_logic

* next-stage loads
xl1 park1_l park1 vdd 0 sg13g2_buf_1
xl2 park2_l park2 vdd 0 sg13g2_buf_1
xl3 bit_out_l bit_out vdd 0 sg13g2_buf_1
xl4 valid_l valid vdd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu method=gear reltol=1e-4
echo "vdd_v = $&vdd_v"
save vlogic#branch
tran 5n $&t_stop
wrdata logic.dat vlogic#branch
rusage time
.endc
.end
