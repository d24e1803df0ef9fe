bias start-up after supply ramp and after enable
.param ramp=1u t_off=10u t_on=14u t_end=24u

* SUPPLY WITH A REAL EDGE
vsup vdd_src 0 pwl(0 0 1u 0 {1u+ramp} {vdd})
xrsup vdd_src vdd 0 rppd w=26e-6 l=1e-6
xcsup vdd 0 cap_cmim w=30e-6 l=30e-6
vmb vdd vdd_bias 0

* REFERENCE THROUGH 100 OHM
vref vref_src 0 {vref}
xrref vref_src vref 0 rppd w=2.6e-6 l=1e-6
xcref vref 0 cap_cmim w=30e-6 l=30e-6

* ENABLE FROM A KIT-SIZED BUFFER
* EN follows the supply during the ramp, then drops at t_off and comes back at t_on.
ven en_src 0 pwl(0 {vdd} {t_off} {vdd} {t_off+1n} 0 {t_on} 0 {t_on+1n} {vdd})
xmn1 en_b en_src 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xmp1 en_b en_src vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xmn2 en en_b 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xmp2 en en_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xmn3 en_b_n en 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xmp3 en_b_n en vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

* DEVICE UNDER TEST
xdut en vref ibp1 ibp2 vth vdd_bias 0 cdc_bias

* OP-AMPS ON IBP1 AND IBP2
* Each op-amp is held at its integrator's operating point, input pair at ground and output
* at Vstart, by a servo with a feedback factor of 0.1. Its load is the integrating capacitor.
.param vstart={0.6*vref}
.param ibias=6.8u    ; IBP1 and IBP2 at typical into the op-amps' bias diodes
vm1 ibp1_amp ibp1 0
vamp1 vdd vdd_amp1 0
xamp1 0 sum1 out1 ibp1_amp vdd_amp1 0 cdc_opamp1
bservo1 sum1 0 v = 0.05*tanh(2*(v(out1)-{vstart}))
xcl1 out1 0 cap_cmim w=48.3e-6 l=48.3e-6
vm2 ibp2_amp ibp2 0
vamp2 vdd vdd_amp2 0
xamp2 0 sum2 out2 ibp2_amp vdd_amp2 0 cdc_opamp2
bservo2 sum2 0 v = 0.05*tanh(2*(v(out2)-{vstart}))
xcl2 out2 0 cap_cmim w=51.6e-6 l=51.6e-6
xmth 0 vth 0 0 sg13_lv_nmos w=4u l=0.3u ng=2

.csparam vsupply={vdd} t_off={t_off} t_on={t_on} t_end={t_end} ibias_design={ibias}
.option method=gear reltol=1e-4
.save v(vdd) v(en) v(vth) i(vm1) i(vm2) i(vmb) i(vamp1) i(vamp2)

.control
set num_threads=1
tran 2n $&t_end 0 5n

let t_supply = -1
let t_en_first = -1
let t_en_second = -1
meas tran t_supply when v(vdd)=$&vsupply*0.9 rise=1
meas tran t_en_first when v(en)=$&vsupply*0.5 rise=1
meas tran t_en_second when v(en)=$&vsupply*0.5 rise=2
if t_supply lt 0 or t_en_first lt 0 or t_en_second lt t_on
  echo "error: supply or enable edge not found"
  quit 2
end

* START EVENTS
* The first start is the later of the supply and enable edges, the second is the enable
* edge after the power-down. Each ends where the next event begins.
let start = vector(2)
let stop = vector(2)
let start[0] = t_en_first
if t_supply gt t_en_first
  let start[0] = t_supply
end
let start[1] = t_en_second
let stop[0] = t_off
let stop[1] = t_end

* LAST TIME OUTSIDE THE 2% BAND
* Rows of settle: IBP1, IBP2, op-amp 1 supply, op-amp 2 supply; columns: both starts.
* IBP1 and IBP2 must end between 0.55 and 1.65 times the design current at typical, the
* spread of the corners with some room. A bias that never started leaves only leakage, and
* it counts as not settled within the whole time after that start.
let settle = vector(8)
let final = vector(8)
let n = 0
foreach meter vm1 vm2 vamp1 vamp2
  let current = i($meter)
  let k = 0
  while k < 2
    let level = -1
    let from = stop[k] - 0.5e-6
    let to = stop[k]
    meas tran level avg i($meter) from=$&from to=$&to
    if level le 0
      echo "error: no current in $meter after start $&k"
      quit 2
    end
    let inside = (time ge start[k]) * (time lt stop[k])
    let outside = abs(current - level) gt 0.02 * level
    let last = vecmax(time * inside * outside)
    let settle[2 * n + k] = last - start[k]
    if last lt start[k]
      let settle[2 * n + k] = 0
    end
    if n lt 2
      let share = level / ibias_design
      if share lt 0.55 or share gt 1.65
        echo "bias output current $&level A of $meter is outside its window around $&ibias_design A"
        let settle[2 * n + k] = stop[k] - start[k]
      end
    end
    let final[2 * n + k] = level
    let k = k + 1
  end
  let n = n + 1
end
let settle_us = vecmax(settle[0,3]) * 1e6
let amp_settle_us = vecmax(settle) * 1e6

let i_final_ua = final[1] * 1e6
let i2_final_ua = final[3] * 1e6
let amp1_ua = final[5] * 1e6
let amp2_ua = final[7] * 1e6

* OFF CURRENT, SUPPLY AND THRESHOLD
let window = t_end - 0.5e-6
let level = -1
meas tran level avg i(vmb) from=$&window to=$&t_end
let idd_ua = level * 1e6
let window = t_on - 1e-6
let level = -1
meas tran level avg i(vm1) from=$&window to=$&t_on
if level eq -1
  echo "error: off current not measured"
  quit 2
end
let i_off_na = level * 1e9
let window = t_end - 0.5e-6
let level = -1
meas tran level avg v(vth) from=$&window to=$&t_end
let vth_mv = level * 1e3
if idd_ua le 0 or vth_mv le 0
  echo "error: supply current or threshold not measured"
  quit 2
end
let itotal_ua = idd_ua + i_final_ua + i2_final_ua
echo "i_final_ua = $&i_final_ua"
echo "i2_final_ua = $&i2_final_ua"
echo "amp1_ua = $&amp1_ua"
echo "amp2_ua = $&amp2_ua"
echo "idd_ua = $&idd_ua"
echo "itotal_ua = $&itotal_ua"
echo "i_off_na = $&i_off_na"
echo "vth_mv = $&vth_mv"
echo "amp_settle_us = $&amp_settle_us"
echo "settle_us = $&settle_us"
.endc
.end
