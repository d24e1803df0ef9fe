opamp1 open-loop gain from mid-rail -0.3 V to +0.3 V in integrator 1
.param span=1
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

* OP-AMP AND INTEGRATOR
xamp 0 sum v1 ibp vdda 0 cdc_opamp1
xint sum v1 sense vref
+ p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n r1 r1_n s1d s1d_n x2 x2_n g g_n k2 k2_n bit bit_n
+ off5 off4 off3 off2 off1 off0 gain3 gain2 gain1 gain0 vdd 0 cdc_int1_net
.include $ROOT/spice/cdc_int1_net.sp

* INTEGRATOR 2 ON V1
* C3 samples V1 in phi1. Op-amp 2 is left out, because its summing node never reaches V1.
xint2 sum2 v2 v1 vref
+ p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n r1 r1_n s1d s1d_n x2 x2_n g g_n k2 k2_n bit bit_n
+ vdd 0 cdc_int2_net
.include $ROOT/spice/cdc_int2_net.sp

* SENSOR AT FULL SPAN
xcpar sense 0 cap_cmim w=18.2u l=18.2u m=1
xrsensor sense sensor_plate 0 rppd w=0.5u l=1.7u m=1 b=0
xcsensor sensor_plate 0 cap_cmim w={side_sensor} l={side_sensor} m=1

* SUMMING-NODE SOURCE
* The inductor passes the swept level at DC and opens the node above a few hertz.
vsum_src sum_src 0 dc 0
lsum sum_src sum 1e12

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

.csparam vdd_half={vdd/2}

.control
set num_threads=1
* rshunt gives the floating plates a DC path. 1 GOhm is far above Cint at 1 kHz.
option method=gear reltol=1e-4 rshunt=1e9

* A servo around this much gain left Newton and gmin stepping without a point at VDD/2 - 0.3 V
* in a quarter of the mismatch samples, and the transient fallback then opened the servo. The
* transfer is therefore swept open loop, each point starting from the last, and the gain is
* its slope.

* coarse sweep for the mid-rail crossing
let target_mid = $&vdd_half
let sum_mid = 1
dc vsum_src -30m 30m 20u
meas dc sum_mid when v(v1)=$&target_mid
if abs(sum_mid) ge 0.03
  echo "error: V1 never crosses mid-rail"
  quit 2
end

if i(vibp)[0] < 1e-6
  echo "error: op-amp 1 has no bias current"
  quit 2
end

* fine sweep, 4 mV wide
let sweep_start = sum_mid - 2m
let sweep_stop = sum_mid + 2m
dc vsum_src $&sweep_start $&sweep_stop 1u
let target_low = target_mid - 0.3
let target_high = target_mid + 0.3
let gain_db = db(-deriv(v(v1)))
let gain_low = 1000
let gain_mid = 1000
let gain_high = 1000
meas dc gain_low find gain_db when v(v1)=$&target_low
meas dc gain_mid find gain_db when v(v1)=$&target_mid
meas dc gain_high find gain_db when v(v1)=$&target_high

* least gain over the whole range, which the sweep must span
let v1_wave = v(v1)
let n = length(v1_wave)
let covered = 0
if v1_wave[0] > target_high
  if v1_wave[n-1] < target_low
    let covered = 1
  end
end
let gain_least = gain_mid
if gain_low < gain_least
  let gain_least = gain_low
end
if gain_high < gain_least
  let gain_least = gain_high
end
let k = 0
while k < n
  if v1_wave[k] ge target_low
    if v1_wave[k] le target_high
      if gain_db[k] < gain_least
        let gain_least = gain_db[k]
      end
    end
  end
  let k = k + 1
end

if covered = 0
  echo "V1 does not span mid-rail +-0.3 V within the fine sweep, so the gain is below 44 dB there"
  echo "pass = 0"
else
  if gain_low ge 1000 or gain_mid ge 1000 or gain_high ge 1000
    echo "error: a gain measurement failed"
    quit 2
  end
  echo "gain_low_db = $&gain_low"
  echo "gain_mid_db = $&gain_mid"
  echo "gain_high_db = $&gain_high"
  echo "gain_min_db = $&gain_least"
  if gain_least > 55
    echo "pass = 1"
  else
    echo "pass = 0"
  end
end
.endc
.end
