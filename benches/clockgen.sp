clock generator phases, gaps, delayed phases and cycle-0 gating
.param period=195.3125n half={period/2}
.param t3={20n+3*period} t4={20n+4*period}

* SUPPLY AND REFERENCE
* Both ramp up from zero before the first clock edge, because the operating point of the whole
* cell with a resistive supply does not converge at ss and -40 C.
vsup vdd_src 0 pwl(0 0 5n {vdd})
xrsup vdd_src vdd 0 rppd w=26e-6 l=1e-6
xcsup vdd 0 cap_cmim w=60e-6 l=60e-6
vref vref_src 0 pwl(0 0 5n {vref/2})
xrref vref_src plate 0 rppd w=2.6e-6 l=1e-6
xcref plate 0 cap_cmim w=60e-6 l=60e-6

* CLOCK FROM A KIT-SIZED INVERTER PAIR
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n {half-1n} {period})
xmnc1 clk_b clk_src 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xmpc1 clk_b clk_src vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xmnc2 clk clk_b 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xmpc2 clk clk_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

* PARK SIGNALS AS THE CONTROL LAUNCHES THEM
* PARK1 is high from the falling edge before cycle 3 to the falling edge in it, PARK2 for the whole of
* cycle 3. Each source edge is 1.5 ns after the clock edge, and the buffer adds about 0.5 ns.
vpk1 pk1_src 0 pwl(0 0 {t3-half+1.5n} 0 {t3-half+2.5n} {vdd} {t3+half+1.5n} {vdd} {t3+half+2.5n} 0)
vpk2 pk2_src 0 pwl(0 0 {t3+1.5n} 0 {t3+2.5n} {vdd} {t4+1.5n} {vdd} {t4+2.5n} 0)
xmnp1 pk1_b pk1_src 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xmpp1 pk1_b pk1_src vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xmnp2 park1 pk1_b 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xmpp2 park1 pk1_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xmnp3 pk2_b pk2_src 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xmpp3 pk2_b pk2_src vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xmnp4 park2 pk2_b 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xmpp4 park2 pk2_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

* DEVICE UNDER TEST
vmc vdd vdd_cg 0
xdut clk park1 park2 p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n r1 r1_n s1d s1d_n x2 x2_n g g_n k2 k2_n vdd_cg 0 cdc_clockgen

* SWITCH GATES
* Transmission-gate halves with their channels at mid reference, 1.1 fF per um of NMOS and 0.9 fF per
* um of PMOS. With the route estimate inside the cell this gives 150 fF on P1 and P2, 400 fF on P1D
* and P2D, 300 fF on X2 and G and 50 fF on R1, S1D and K2, on each true and complement net.
xlp1 plate p1 plate 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=8
xlp1n plate p1_n plate vdd sg13_lv_pmos w=10u l=0.13u ng=4 m=10
xlp2 plate p2 plate 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=8
xlp2n plate p2_n plate vdd sg13_lv_pmos w=10u l=0.13u ng=4 m=10
xlp1d plate p1d plate 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=27
xlp1dn plate p1d_n plate vdd sg13_lv_pmos w=10u l=0.13u ng=4 m=34
xlp2d plate p2d plate 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=27
xlp2dn plate p2d_n plate vdd sg13_lv_pmos w=10u l=0.13u ng=4 m=34
xlx2 plate x2 plate 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=18
xlx2n plate x2_n plate vdd sg13_lv_pmos w=10u l=0.13u ng=4 m=22
xlg plate g plate 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=18
xlgn plate g_n plate vdd sg13_lv_pmos w=10u l=0.13u ng=4 m=22
xlr1 plate r1 plate 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=2
xlr1n plate r1_n plate vdd sg13_lv_pmos w=10u l=0.13u ng=4 m=2
xls1d plate s1d plate 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=2
xls1dn plate s1d_n plate vdd sg13_lv_pmos w=10u l=0.13u ng=4 m=2
xlk2 plate k2 plate 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=2
xlk2n plate k2_n plate vdd sg13_lv_pmos w=10u l=0.13u ng=4 m=2

.csparam vsupply={vdd} period={period} t3={t3}
.option method=gear reltol=1e-4
.save v(clk) v(p1) v(p1_n) v(p2) v(p2_n) v(p1d) v(p1d_n) v(p2d) v(p2d_n) v(r1) v(r1_n)
+ v(s1d) v(s1d_n) v(x2) v(x2_n) v(g) v(g_n) v(k2) v(k2_n) i(vmc)

.control
set num_threads=1
tran 0.02n 1.19u

let mid = vsupply / 2
let low = vsupply * 0.1
let high = vsupply * 0.9

* PHASE EDGES
let p1_rise = vector(7)
let p1_fall = vector(7)
let p2_rise = vector(7)
let p2_fall = vector(7)
let p1d_rise = vector(7)
let p1d_fall = vector(7)
let p2d_fall = vector(7)
let edge_at = -1
foreach k 1 2 3 4 5 6
  let edge_at = -1
  meas tran edge_at when v(p1)=$&mid td=15e-9 rise=$k
  let p1_rise[$k] = edge_at
  let edge_at = -1
  meas tran edge_at when v(p1)=$&mid td=15e-9 fall=$k
  let p1_fall[$k] = edge_at
  let edge_at = -1
  meas tran edge_at when v(p2)=$&mid td=15e-9 rise=$k
  let p2_rise[$k] = edge_at
  let edge_at = -1
  meas tran edge_at when v(p2)=$&mid td=15e-9 fall=$k
  let p2_fall[$k] = edge_at
  let edge_at = -1
  meas tran edge_at when v(p1d)=$&mid td=15e-9 rise=$k
  let p1d_rise[$k] = edge_at
  let edge_at = -1
  meas tran edge_at when v(p1d)=$&mid td=15e-9 fall=$k
  let p1d_fall[$k] = edge_at
  let edge_at = -1
  meas tran edge_at when v(p2d)=$&mid td=15e-9 fall=$k
  let p2d_fall[$k] = edge_at
end
let first = vecmin(p1_rise[1,6]) * vecmin(p1_fall[1,6]) * vecmin(p2_rise[1,6]) * vecmin(p2_fall[1,6])
let first = first * vecmin(p1d_rise[1,6]) * vecmin(p1d_fall[1,6]) * vecmin(p2d_fall[1,6])
if first le 0
  echo "error: a phase edge is missing"
  quit 2
end

* P2 starts high, so each P2 fall precedes the P1 rise of the same cycle
let gap_12 = vecmin(p2_rise[1,6] - p1_fall[1,6])
let gap_21 = vecmin(p1_rise[1,6] - p2_fall[1,6])
let gap_ns = gap_12 * 1e9
if gap_21 lt gap_12
  let gap_ns = gap_21 * 1e9
end
let high_1 = vecmin(p1_fall[1,6] - p1_rise[1,6])
let high_2 = vecmin(p2_fall[2,6] - p2_rise[1,5])
let phase_ns = high_1 * 1e9
if high_2 lt high_1
  let phase_ns = high_2 * 1e9
end
let p1d_delay_min_ns = vecmin(p1d_fall[1,6] - p1_fall[1,6]) * 1e9
let p1d_delay_max_ns = vecmax(p1d_fall[1,6] - p1_fall[1,6]) * 1e9
let p2d_delay_min_ns = vecmin(p2d_fall[1,6] - p2_fall[1,6]) * 1e9
let p2d_delay_max_ns = vecmax(p2d_fall[1,6] - p2_fall[1,6]) * 1e9
let p1d_rise_lag_ns = vecmin(p1d_rise[1,6] - p1_rise[1,6]) * 1e9
echo "gap_ns = $&gap_ns"
echo "phase_ns = $&phase_ns"
echo "p1d_delay_min_ns = $&p1d_delay_min_ns"
echo "p1d_delay_max_ns = $&p1d_delay_max_ns"
echo "p2d_delay_min_ns = $&p2d_delay_min_ns"
echo "p2d_delay_max_ns = $&p2d_delay_max_ns"
echo "p1d_rise_lag_ns = $&p1d_rise_lag_ns"

* SLOWEST 10-90 EDGE OF ANY OUTPUT
let edge_max = 0
foreach net p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n r1 r1_n s1d s1d_n x2 x2_n g g_n k2 k2_n
  let rise_time = -1
  let fall_time = -1
  meas tran rise_time trig v($net) val=$&low td=15e-9 rise=1 targ v($net) val=$&high td=15e-9 rise=1
  meas tran fall_time trig v($net) val=$&high td=15e-9 fall=1 targ v($net) val=$&low td=15e-9 fall=1
  if rise_time le 0 or fall_time le 0
    echo "error: no edge on $net"
    quit 2
  end
  if rise_time gt edge_max
    let edge_max = rise_time
  end
  if fall_time gt edge_max
    let edge_max = fall_time
  end
end
let edge_ns = edge_max * 1e9
echo "edge_ns = $&edge_ns"

* GATING AGAINST PARK1 AND PARK2
* Each output is sampled in mid phi1 and mid phi2 of cycles 0 to 5, with cycle 3 parked.
let errors = 0
let cycle = 0
while cycle lt 6
  let start = p2_fall[cycle + 1]
  let sample_1 = start + period / 4
  let sample_2 = start + period * 3 / 4
  let parked = (cycle eq 3)
  let expect_r1 = parked
  let expect_x2 = 1 - parked
  let at_1 = abs(time - sample_1)
  let at_2 = abs(time - sample_2)
  let pick_1 = at_1 eq vecmin(at_1)
  let pick_2 = at_2 eq vecmin(at_2)
  let r1_1 = vecmax(pick_1 * v(r1)) gt mid
  let r1_2 = vecmax(pick_2 * v(r1)) gt mid
  let s1d_1 = vecmax(pick_1 * v(s1d)) gt mid
  let s1d_2 = vecmax(pick_2 * v(s1d)) gt mid
  let x2_1 = vecmax(pick_1 * v(x2)) gt mid
  let x2_2 = vecmax(pick_2 * v(x2)) gt mid
  let g_1 = vecmax(pick_1 * v(g)) gt mid
  let g_2 = vecmax(pick_2 * v(g)) gt mid
  let k2_1 = vecmax(pick_1 * v(k2)) gt mid
  let k2_2 = vecmax(pick_2 * v(k2)) gt mid
  let errors = errors + (r1_1 ne expect_r1) + r1_2 + (1 - s1d_1) + (s1d_2 ne expect_x2)
  let errors = errors + x2_1 + (x2_2 ne expect_x2) + (1 - g_1) + (g_2 ne parked)
  let errors = errors + k2_1 + (k2_2 ne parked)
  let cycle = cycle + 1
end
echo "gating_errors = $&errors"

* START CAPACITOR ORDER
* S1D must fall after K2 rises and rise after K2 falls, so that the bottom plate of the
* start capacitor moves only while its top plate is on the summing node.
let k2_rise = -1
let k2_fall = -1
let s1d_fall = -1
let s1d_rise = -1
meas tran k2_rise when v(k2)=$&mid td=15e-9 rise=1
meas tran k2_fall when v(k2)=$&mid td=15e-9 fall=1
meas tran s1d_fall when v(s1d)=$&mid td=15e-9 fall=1
meas tran s1d_rise when v(s1d)=$&mid td=15e-9 rise=1
if k2_rise le 0 or k2_fall le 0 or s1d_fall le 0 or s1d_rise le 0
  echo "error: a K2 or S1D edge is missing"
  quit 2
end
let s1d_after_k2_ns = (s1d_fall - k2_rise) * 1e9
if (s1d_rise - k2_fall) lt (s1d_fall - k2_rise)
  let s1d_after_k2_ns = (s1d_rise - k2_fall) * 1e9
end
echo "s1d_after_k2_ns = $&s1d_after_k2_ns"

* X2 AND G OVERLAP
let both = integ((v(x2) gt mid) * (v(g) gt mid))
let x2_g_overlap_ns = both[length(both) - 1] * 1e9
echo "x2_g_overlap_ns = $&x2_g_overlap_ns"

let supply = -1
meas tran supply avg i(vmc) from=100e-9 to=1.1e-6
if supply le 0
  echo "error: supply current not measured"
  quit 2
end
let power_uw = supply * vsupply * 1e6
echo "power_uw = $&power_uw"
.endc
.end
