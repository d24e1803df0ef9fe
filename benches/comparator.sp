comparator decision time, sign and power at 5 mV
.param period=195.3125n vth={0.6*vref} step=5m
.param t1={20n} t2={20n+period} t3={20n+2*period} t4={20n+3*period} t5={20n+4*period} t6={20n+5*period}

* SUPPLIES
vcmp vdd_cmp 0 {vdd}
vdrv vdd 0 {vdd}

* P1 FROM A KIT-SIZED DRIVER PAIR
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n {period/2-1n} {period})
xmn1 clk_b clk_src 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xmp1 clk_b clk_src vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xmn2 clk clk_b 0 0 sg13_lv_nmos w=2.96u l=0.13u ng=2
xmp2 clk clk_b vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=2

* THRESHOLD AS THE BIAS DIVIDER GIVES IT
vth vth_src 0 {vth}
xrth vth_src inp 0 rppd w=0.5e-6 l=138e-6
xcth inp 0 cap_cmim w=36e-6 l=36e-6

* SECOND INTEGRATOR OUTPUT
* Each value is set in mid phi2 before the strobe, and each 5 mV step follows the opposite sign or a
* full-swing input, so that every decision on a small input must move the latch.
vinn inn_src 0 pwl(0 {vth-step}
+ {t2-50n} {vth-step} {t2-45n} {vth+step}
+ {t3-50n} {vth+step} {t3-45n} 0.25
+ {t4-50n} 0.25 {t4-45n} {vth+step}
+ {t5-50n} {vth+step} {t5-45n} 0.85
+ {t6-50n} 0.85 {t6-45n} {vth-step})
xrinn inn_src inn 0 rppd w=1e-6 l=8e-6
xcint inn 0 cap_cmim w=50e-6 l=52e-6

* DEVICE UNDER TEST AND ITS LOAD
xdut inp inn clk q q_n vdd_cmp 0 cdc_comparator
xmnq qb q 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xmpq qb q vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xmnqn qnb q_n 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xmpqn qnb q_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

* The latch would sit metastable after the operating point, so it starts with Q low.
.ic v(q)=0 v(q_n)={vdd}

.csparam vsupply={vdd}
.option method=gear reltol=1e-4
.save v(clk) v(q) v(q_n) v(inp) v(inn) i(vcmp)

.control
set num_threads=1
tran 0.05n 1.19u

let half = vsupply / 2

* STROBE EDGES
let edge = vector(6)
let strobe_s = -1
meas tran strobe_s when v(clk)=$&half rise=1
let edge[0] = strobe_s
meas tran strobe_s when v(clk)=$&half rise=2
let edge[1] = strobe_s
meas tran strobe_s when v(clk)=$&half rise=3
let edge[2] = strobe_s
meas tran strobe_s when v(clk)=$&half rise=4
let edge[3] = strobe_s
meas tran strobe_s when v(clk)=$&half rise=5
let edge[4] = strobe_s
meas tran strobe_s when v(clk)=$&half rise=6
let edge[5] = strobe_s
let k = 1
while k < 6
  if edge[k] le edge[k - 1]
    echo "error: strobe edges not found"
    quit 2
  end
  let k = k + 1
end
if edge[0] lt 0
  echo "error: strobe edges not found"
  quit 2
end

* LAST WRONG Q IN EACH CYCLE
let expect = vector(6)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 1
let expect[3] = 0
let expect[4] = 0
let expect[5] = 1
let settle = vector(6)
let good = 1
let k = 0
while k < 6
  let start = edge[k]
  if k < 5
    let stop = edge[k + 1]
  else
    let stop = edge[k] + 190e-9
  end
  let inside = (time ge start) * (time lt stop)
  let high = v(q) gt half
  let wrong = inside * (high ne expect[k])
  let last = vecmax(time * wrong)
  let settle[k] = last - start
  if last ge stop - 2e-9
    let good = 0
  end
  let k = k + 1
end

* WORSE OF THE 5 MV DECISIONS
let resolve = settle[0]
if settle[1] gt resolve
  let resolve = settle[1]
end
if settle[3] gt resolve
  let resolve = settle[3]
end
if settle[5] gt resolve
  let resolve = settle[5]
end
let resolve_ns = resolve * 1e9
echo "resolve_ns = $&resolve_ns"
echo "sign_ok = $&good"

* SUPPLY POWER
let supply_a = -1
let t_from = edge[1]
let t_to = edge[5]
meas tran supply_a avg i(vcmp) from=$&t_from to=$&t_to
if supply_a ge 0
  echo "error: supply current not measured"
  quit 2
end
let power_uw = -supply_a * vsupply * 1e6
echo "power_uw = $&power_uw"
.endc
.end
