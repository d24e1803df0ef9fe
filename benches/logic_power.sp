supply power of the converter logic as kit cells, fed with a bit stream
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/cdc_logic.spice
.param period=195.3125n

* SUPPLIES
* the logic has its own source, so that only its current is averaged
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* STIMULUS
vclk clk_src 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
xclk clk clk_src vdd 0 sg13g2_inv_4
vrst rst_src 0 pwl(0 0 250n 0 251n {vdd})
xrst rst_n rst_src vdd 0 sg13g2_buf_1

* bits.txt holds "cycle bit" lines, one per rising CLK edge from the first one on;
* each bit appears 20 ns after its edge, as from the comparator
abits %v([bit_src]) stream
.model stream filesource file="bits.txt" amploffset=[0] amplscale=[{vdd}]
+ timeoffset={period/2+20n} timescale={period} timerelative=false amplstep=true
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
option klu method=gear
save vdd vlogic#branch clk park2 valid

* cycles simulated and cycles left out of the average; cycle 0 of the first frame
* starts at 33.5 periods
let period = 195.3125e-9
let cycles = 48
let skip = 33
let t_stop = (cycles + 0.5) * period
tran 5n $&t_stop
let t_from = (skip + 0.5) * period
meas tran logic_current avg vlogic#branch from=$&t_from to=$&t_stop
let logic_uw = -logic_current * v(vdd)[0] * 1e6
echo "logic_uw = $&logic_uw"

* the first frame must have started
let half = v(vdd)[0] / 2
meas tran t_cycle1 when v(park2)=$&half fall=1
let first_cycle1 = t_cycle1 / period
echo "first_cycle1 = $&first_cycle1"
rusage time
.endc
.end
