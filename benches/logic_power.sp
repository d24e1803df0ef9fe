supply power of the converter logic as kit cells, fed with a bit stream
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/cdc_logic.spice
.param period=195.3125n
.param wait=8
.csparam wait_cycles={wait}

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

* AVERAGE OVER ONE FRAME
* Cycle 0 of the first frame starts on rising edge wait + 1 after the reset, at
* wait + 1.5 periods, and the average runs over its cycles 0 to 127.
let period = 195.3125e-9
let skip = wait_cycles + 1
let t_from = (skip + 0.5) * period
let t_to = (skip + 128.5) * period
let t_stop = t_to + 1.5 * period
tran 5n $&t_stop
meas tran logic_current avg vlogic#branch from=$&t_from to=$&t_to
let logic_uw = -logic_current * v(vdd)[0] * 1e6
echo "logic_uw = $&logic_uw"

* FRAME WHERE IT SHOULD BE
* PARK2 falls at the start of cycle 1 of each frame.
let half = v(vdd)[0] / 2
let t_cycle1 = -1
let t_next = -1
meas tran t_cycle1 when v(park2)=$&half fall=1
meas tran t_next when v(park2)=$&half fall=2
let first_cycle1 = t_cycle1 / period
let frame_cycles = (t_next - t_cycle1) / period
echo "first_cycle1 = $&first_cycle1"
echo "frame_cycles = $&frame_cycles"
rusage time
.endc
.end
