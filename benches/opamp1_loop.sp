opamp1 loop gain and phase margin of the drawn integrator 1 in both clock phases
.include $ROOT/build/xschem/cdc_bias.spice
.include $ROOT/build/xschem/cdc_tg.spice
.include $ROOT/spice/cdc_int2_net.sp
.param span=1
.param vstart={0.6*vref}
.param csensor={2e-12+span*2e-12}
.param side_sensor={(sqrt(0.0256+6*csensor*1e15)-0.16)/3*1e-6}

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vamm vdd vdda 0
vref_src vref_in 0 {vref}
xrref vref_in vref 0 rppd w=2u l=0.7u m=1 b=0
xcref vref 0 cap_cmim w=81.6u l=81.6u m=1

* BIAS
xbias vdd vref ibp_meter ibp_other vth vdd 0 cdc_bias
vibp ibp ibp_meter 0
* bias diode of the op-amp on the other output
xmother ibp_other ibp_other vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1

* INTEGRATOR 1
* The loop closes inside the block. Its summing node is driven by name (xint.sum), which
* the schematic and the extracted netlist both have.
xint v1 sense vref p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n r1 r1_n s1d s1d_n x2 x2_n g g_n k2 k2_n
+ bit bit_n off5 off4 off3 off2 off1 off0 gain3 gain2 gain1 gain0 ibp vdda 0 cdc_int1
isum 0 xint.sum dc 0 ac 0
iv1 0 v1 dc 0 ac 0

* INTEGRATOR 2 ON V1
* C3 samples V1 in phi1. Op-amp 2 is left out, because its summing node never reaches V1.
xint2 sum2 v2 v1 vref
+ p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n r1 r1_n s1d s1d_n x2 x2_n g g_n k2 k2_n bit bit_n
+ vdd 0 cdc_int2_net

* SENSOR AT FULL SPAN
xcpar sense 0 cap_cmim w=18.2u l=18.2u m=1
xrsensor sense sensor_plate 0 rppd w=0.5u l=1.7u m=1 b=0
xcsensor sensor_plate 0 cap_cmim w={side_sensor} l={side_sensor} m=1

* Cint1 alone at this corner, four plates as drawn. The current is taken at the far plate
* so that rshunt at the driven node stays out of it.
vcint cint 0 dc 0 ac 1
vcint_far cint_far 0 dc 0
xcint1 cint cint_far cap_cmim w=48.3u l=48.3u m=1
xcint2 cint cint_far cap_cmim w=48.3u l=48.3u m=1
xcint3 cint cint_far cap_cmim w=48.3u l=48.3u m=1
xcint4 cint cint_far cap_cmim w=48.3u l=48.3u m=1

* DC SERVO ON V1
vtarget target 0 {vstart}
* The servo is limited to 50 mV so that Newton steps keep the switch junctions at the
* summing node in range. The inductor opens it above a few hertz.
bservo servo 0 v = 0.05*tanh(2000*(v(v1)-v(target)))
lservo servo xint.sum 1e12

* PHASE LEVELS
* phase = 1 selects phi1, phase = 0 phi2
vphase phase 0 dc 0
bhigh1 high1 0 v = v(vdd)*v(phase)
bhigh2 high2 0 v = v(vdd)*(1-v(phase))
xr_p1 high1 p1 0 rppd w=0.5u l=1.7u m=1 b=0
xr_p1d high1 p1d 0 rppd w=0.5u l=1.7u m=1 b=0
xr_g high1 g 0 rppd w=0.5u l=1.7u m=1 b=0
xr_p2n high1 p2_n 0 rppd w=0.5u l=1.7u m=1 b=0
xr_p2dn high1 p2d_n 0 rppd w=0.5u l=1.7u m=1 b=0
xr_x2n high1 x2_n 0 rppd w=0.5u l=1.7u m=1 b=0
xr_p2 high2 p2 0 rppd w=0.5u l=1.7u m=1 b=0
xr_p2d high2 p2d 0 rppd w=0.5u l=1.7u m=1 b=0
xr_x2 high2 x2 0 rppd w=0.5u l=1.7u m=1 b=0
xr_p1n high2 p1_n 0 rppd w=0.5u l=1.7u m=1 b=0
xr_p1dn high2 p1d_n 0 rppd w=0.5u l=1.7u m=1 b=0
xr_gn high2 g_n 0 rppd w=0.5u l=1.7u m=1 b=0
xr_r1 0 r1 0 rppd w=0.5u l=1.7u m=1 b=0
xr_s1d 0 s1d 0 rppd w=0.5u l=1.7u m=1 b=0
xr_k2 0 k2 0 rppd w=0.5u l=1.7u m=1 b=0
xr_r1n vdd r1_n 0 rppd w=0.5u l=1.7u m=1 b=0
xr_s1dn vdd s1d_n 0 rppd w=0.5u l=1.7u m=1 b=0
xr_k2n vdd k2_n 0 rppd w=0.5u l=1.7u m=1 b=0
xr_bit vdd bit 0 rppd w=0.5u l=1.7u m=1 b=0
xr_bitn 0 bit_n 0 rppd w=0.5u l=1.7u m=1 b=0

* CODES: OFFSET 29, GAIN 7
xr_off5 0 off5 0 rppd w=0.5u l=1.7u m=1 b=0
xr_off4 vdd off4 0 rppd w=0.5u l=1.7u m=1 b=0
xr_off3 vdd off3 0 rppd w=0.5u l=1.7u m=1 b=0
xr_off2 vdd off2 0 rppd w=0.5u l=1.7u m=1 b=0
xr_off1 0 off1 0 rppd w=0.5u l=1.7u m=1 b=0
xr_off0 vdd off0 0 rppd w=0.5u l=1.7u m=1 b=0
xr_gain3 0 gain3 0 rppd w=0.5u l=1.7u m=1 b=0
xr_gain2 vdd gain2 0 rppd w=0.5u l=1.7u m=1 b=0
xr_gain1 vdd gain1 0 rppd w=0.5u l=1.7u m=1 b=0
xr_gain0 vdd gain0 0 rppd w=0.5u l=1.7u m=1 b=0

.control
set num_threads=1
* rshunt gives the floating plates a DC path. 1 GOhm is far above Cint at 1 kHz.
option method=gear reltol=1e-4 rshunt=1e9
set ok = 1
foreach phase_index 0 1
  if $phase_index = 0
    set phase_name = phi2
  else
    set phase_name = phi1
    alter vphase dc=1
  end

* operating point held by the servo
  op
  let v1_dc = v(v1)
  let sum_mv = v(xint.sum)*1e3
  let servo_error_mv = (v(v1) - v(target))*1e3
  echo "v1_{$phase_name} = $&v1_dc"
  echo "sum_{$phase_name}_mv = $&sum_mv"
  if abs(servo_error_mv) > 1
    set ok = 0
  end

* Current into the summing node, then into V1. The two runs give the admittance matrix of
* everything at SUM and V1. Taking Cint1 out of it leaves the op-amp with its loads, and
* Middlebrook's voltage and current ratios at a break between the op-amp output and Cint1
* give the loop gain that a Tian probe there would read. The off switches at the summing
* node stay in the op-amp's share, which makes that loop gain wrong below about 50 kHz, so
* the DC figures are A and A beta.
  alter isum acmag=1
  alter iv1 acmag=0
  ac dec 40 10 1e9
  set first = $curplot
  let vs1 = v(xint.sum)
  let vo1 = v(v1)
  let gain_vector = -vo1/vs1
  alter isum acmag=0
  alter iv1 acmag=1
  ac dec 40 10 1e9
  let vs1 = {$first}.vs1
  let vo1 = {$first}.vo1
  let vs2 = v(xint.sum)
  let vo2 = v(v1)
  let det = vs1*vo2 - vs2*vo1
  let yf = i(vcint_far)
  let y11 = vo2/det - yf
  let y12 = -vs2/det + yf
  let y21 = -vo1/det + yf
  let y22 = vs1/det - yf
  let tv = yf*(y11 + y21)/(y22*(y11 + yf) - y12*(y21 - yf))
  let ti = (y21*(yf - y12) + y22*(y11 + yf))/(yf*(y11 + y12))
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let beta_vector = vs2/vo2
  let product_db = db({$first}.gain_vector*beta_vector)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let f = real(frequency)

* A beta at 10 kHz, beta at 100 kHz, first fall of the loop gain through 0 dB
  let n = length(f)
  let ugf = -1
  let pm = -1000
  let lg = product_db[0]
  let b0 = 0
  let k = 1
  while k < n
    if f[k-1] < 1e4
      if f[k] >= 1e4
        let lg = product_db[k]
      end
    end
    if f[k-1] < 1e5
      if f[k] >= 1e5
        let b0 = mag(beta_vector[k])
      end
    end
    if ugf < 0
      if loop_db[k] <= 0
        if loop_db[k-1] > 0
          let frac = loop_db[k-1]/(loop_db[k-1]-loop_db[k])
          let ugf = f[k-1]*exp(frac*ln(f[k]/f[k-1]))
          let pm = 180 + loop_phase[k-1] + frac*(loop_phase[k]-loop_phase[k-1])
        end
      end
    end
    let k = k + 1
  end

  let a0 = db({$first}.gain_vector[0])
  let ugf_mhz = ugf/1e6
  echo "loopgain_{$phase_name}_db = $&lg"
  echo "beta_{$phase_name} = $&b0"
  if ugf > 0
    echo "ugf_{$phase_name}_mhz = $&ugf_mhz"
    echo "pm_{$phase_name}_deg = $&pm"
  else
    set ok = 0
  end
  if $phase_index = 0
    set pm2 = $&pm
    set gain2 = $&a0
  else
    set pm1 = $&pm
  end
end

* supply current of the block and bias current of the op-amp
op
let idd_ua = i(vamm)*1e6
let ibias_ua = i(vibp)*1e6
echo "idd_ua = $&idd_ua"
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 1
  set ok = 0
end

if $ok = 1
  echo "gain_db = $gain2"
  let pm_worst = $pm2
  if $pm1 < $pm2
    let pm_worst = $pm1
  end
  echo "pm_deg = $&pm_worst"
end
.endc
.end
