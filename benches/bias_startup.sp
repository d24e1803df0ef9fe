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

* OP-AMP BIAS DIODES AND COMPARATOR INPUT
vm1 vdd vl1 0
xml1 ibp1 ibp1 vl1 vl1 sg13_lv_pmos w=4u l=1u ng=1
vm2 vdd vl2 0
xml2 ibp2 ibp2 vl2 vl2 sg13_lv_pmos w=4u l=1u ng=1
xmth 0 vth 0 0 sg13_lv_nmos w=4u l=0.3u ng=2

.csparam vsupply={vdd} t_off={t_off} t_on={t_on} t_end={t_end}
.option method=gear reltol=1e-4
.save v(vdd) v(en) v(vth) i(vm1) i(vm2) i(vmb)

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

* REFERENCE POINTS AND FINAL CURRENTS
let start = vector(2)
let final = vector(2)
let stop = vector(2)
let start[0] = t_en_first
if t_supply gt t_en_first
  let start[0] = t_supply
end
let start[1] = t_en_second
let stop[0] = t_off
let stop[1] = t_end
let current = i(vm1)
let level = -1
let window = stop[0] - 0.5e-6
meas tran level avg i(vm1) from=$&window to=$&t_off
let final[0] = level
let level = -1
let window = stop[1] - 0.5e-6
meas tran level avg i(vm1) from=$&window to=$&t_end
let final[1] = level
if final[0] le 0 or final[1] le 0
  echo "error: no bias current"
  quit 2
end

* LAST TIME OUTSIDE THE 2% BAND
let settle = vector(2)
let k = 0
while k < 2
  let inside = (time ge start[k]) * (time lt stop[k])
  let outside = abs(current - final[k]) gt 0.02 * abs(final[k])
  let last = vecmax(time * inside * outside)
  let settle[k] = last - start[k]
  if last lt start[k]
    let settle[k] = 0
  end
  let k = k + 1
end
let settle_us = vecmax(settle) * 1e6
let i_final_ua = final[1] * 1e6
let window = t_end - 0.5e-6
let level = -1
meas tran level avg i(vm2) from=$&window to=$&t_end
let i2_final_ua = level * 1e6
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
if i2_final_ua le 0 or idd_ua le 0 or vth_mv le 0
  echo "error: output current, supply current or threshold not measured"
  quit 2
end
let itotal_ua = idd_ua + i_final_ua + i2_final_ua
echo "settle_us = $&settle_us"
echo "i_final_ua = $&i_final_ua"
echo "i2_final_ua = $&i2_final_ua"
echo "idd_ua = $&idd_ua"
echo "itotal_ua = $&itotal_ua"
echo "i_off_na = $&i_off_na"
echo "vth_mv = $&vth_mv"
.endc
.end
