integrator 1 settling error at the end of phi2, against a stretched phi2
.include $ROOT/spice/cdc_int2_net.sp
.include $ROOT/spice/cdc_int2.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period=195.3125n half={period/2}
.param span=0 bitval=0
.param phase2={half}       ; phi2 of cycle 1
.param cbase=2p cpar=0.5p
.param t0=5u               ; start of cycle 0
.param t1={t0+period} t2={t1+half+phase2}

* SUPPLIES AND REFERENCE
* Both ramp from zero, so the operating point is the trivial one and the bias starts up
* in the transient.
vsup vdd 0 pwl(0 0 0.5u {vdd})
vref_src vref_in 0 pwl(0 0 0.5u {vref})
xrref vref_in vref 0 rppd w=2u l=0.7u m=1 b=0
xdecap1 vref 0 cap_cmim w=50e-6 l=50e-6
xdecap2 vref 0 cap_cmim w=50e-6 l=50e-6
xdecap3 vref 0 cap_cmim w=50e-6 l=50e-6
xdecap4 vref 0 cap_cmim w=50e-6 l=50e-6
xdecap5 vref 0 cap_cmim w=50e-6 l=50e-6
xdecap6 vref 0 cap_cmim w=50e-6 l=50e-6
xdecap7 vref 0 cap_cmim w=50e-6 l=50e-6
xdecap8 vref 0 cap_cmim w=50e-6 l=50e-6

* SENSOR
.param csense={cbase+span*2p}
.param wsense={(-0.16 + sqrt(0.0256 + 6*csense*1e15))/3*1e-6}
.param wpar={(-0.16 + sqrt(0.0256 + 6*cpar*1e15))/3*1e-6}
xcx sensor_plate 0 cap_cmim w={wsense} l={wsense}
xrs sense sensor_plate 0 rppd w=1e-6 l=3.58e-6 m=1 b=0
xcp sense 0 cap_cmim w={wpar} l={wpar}

* CLOCK
* CLK is high from the start, so integrator 1 sits in its cycle-0 reset while the bias
* starts. The source is inverted by the kit inverter.
vclk clk_src 0 pwl(0 0 {t0+half-0.5n} 0 {t0+half+0.5n} {vdd} {t1-0.5n} {vdd} {t1+0.5n} 0
+ {t1+half-0.5n} 0 {t1+half+0.5n} {vdd} {t2-0.5n} {vdd} {t2+0.5n} 0)
xclk clk clk_src vdd 0 sg13g2_inv_1

* CONTROL OUTPUTS
* PARK1 falls in phi2 of cycle 0 and PARK2 at the start of cycle 1, each about 2 ns after
* the clock edge that launches it.
vpark1 park1_src 0 pwl(0 0 0.5u {vdd} {t0+half+1n} {vdd} {t0+half+2n} 0)
vpark2 park2_src 0 pwl(0 0 0.5u {vdd} {t1+1n} {vdd} {t1+2n} 0)
xbpark1 park1 park1_src vdd 0 sg13g2_buf_2
xbpark2 park2 park2_src vdd 0 sg13g2_buf_2
xben en vdd vdd 0 sg13g2_buf_1

* BIT AND CODES
vbit bit_src 0 pwl(0 0 0.5u {bitval*vdd})
vbitn bit_n_src 0 pwl(0 0 0.5u {(1-bitval)*vdd})
xrbit bit_src bit 0 rppd w=1e-6 l=3.58e-6 m=1 b=0
xrbitn bit_n_src bit_n 0 rppd w=1e-6 l=3.58e-6 m=1 b=0
* OFFSET = 29, GAIN = 7
xroff5 offset5 0 0 rppd w=1e-6 l=3.58e-6 m=1 b=0
xroff4 offset4 vdd 0 rppd w=1e-6 l=3.58e-6 m=1 b=0
xroff3 offset3 vdd 0 rppd w=1e-6 l=3.58e-6 m=1 b=0
xroff2 offset2 vdd 0 rppd w=1e-6 l=3.58e-6 m=1 b=0
xroff1 offset1 0 0 rppd w=1e-6 l=3.58e-6 m=1 b=0
xroff0 offset0 vdd 0 rppd w=1e-6 l=3.58e-6 m=1 b=0
xrgain3 gain3 0 0 rppd w=1e-6 l=3.58e-6 m=1 b=0
xrgain2 gain2 vdd 0 rppd w=1e-6 l=3.58e-6 m=1 b=0
xrgain1 gain1 vdd 0 rppd w=1e-6 l=3.58e-6 m=1 b=0
xrgain0 gain0 vdd 0 rppd w=1e-6 l=3.58e-6 m=1 b=0

* BIAS AND CLOCK GENERATOR
xbias en vref ibp1 ibp2 vth vdd 0 cdc_bias
xclockgen clk park1 park2 p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n r1 r1_n s1d s1d_n x2 x2_n g g_n
+ k2 k2_n vdd 0 cdc_clockgen

* INTEGRATORS
* Integrator 2 is the load of V1 and of the phases, as in the modulator.
xint1 v1 sense vref p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n r1 r1_n s1d s1d_n x2 x2_n g g_n
+ k2 k2_n bit bit_n offset5 offset4 offset3 offset2 offset1 offset0 gain3 gain2 gain1 gain0
+ ibp1 vdd 0 cdc_int1
xint2 v2 v1 vref p1 p1_n p2 p2_n p1d p1d_n p2d p2d_n r1 r1_n s1d s1d_n x2 x2_n g g_n
+ k2 k2_n bit bit_n ibp2 vdd 0 cdc_int2

.csparam vsupply={vdd} vreference={vref} t1value={t1} halfvalue={half}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(v1) v(clk)
let mid = vsupply/2
let cint = 14e-12
let fullscale = 2*1.25e-12*vreference
let tmax = 2n
set ok = 1
set worst_pct = 0
set worst_ff = 0

foreach span 0 1
  foreach bit 0 1
    alterparam span=$span
    alterparam bitval=$bit

* NORMAL AND STRETCHED PHI2
    foreach stretched 0 1
      if $stretched = 0
        alterparam phase2=97.65625n
        let tstop = t1value + 2*halfvalue + 30n
      else
        alterparam phase2=2u
        let tstop = t1value + halfvalue + 2u + 30n
      end
      reset
      tran 0.5n $&tstop 0 $&tmax

* V1 at both clock edges of phi2 in cycle 1
* V1 is read 2 ns before the rising clock edge. Within 0.2 ns of that edge V1 takes a kick
* of a few millivolts, which a reading at the edge catches in part.
* The sentinels catch a measure that fails, since it would keep an old value.
      let v1_start = 1e3
      let v1_end = 1e3
      let t_rise = -1
      let phase2_start = t1value + halfvalue - 5n
      meas tran v1_start find v(v1) when v(clk)=$&mid fall=1 from=$&phase2_start
      meas tran t_rise when v(clk)=$&mid rise=1 from=$&phase2_start
      let t_read = t_rise - 2n
      meas tran v1_end find v(v1) at=$&t_read
      if v1_start > 10 or v1_end > 10 or t_rise < 0
        set ok = 0
      end
      if $stretched = 0
        set v1_normal = $&v1_end
        let phase_read = t_read - t1value
        set t_normal = $&phase_read
      else

* Switch leakage moves V1 through the stretched phase at 85 C. Its drift over the second
* microsecond is taken back to the reading time of a normal phi2.
        let v1_late = 1e3
        let t_late = t_read - 1u
        meas tran v1_late find v(v1) at=$&t_late
        if v1_late > 10
          set ok = 0
        end
        let back = t_read - t1value - $t_normal
        let v1_back = v1_end - (v1_end - v1_late)*back/1u
        let drift_uv = (v1_end - v1_late)*1e6
        echo "drift_span{$span}_bit{$bit}_uv_per_us = $&drift_uv"
        set v1_settled = $&v1_back
        set v1_before = $&v1_start
      end
    end

* missing charge, positive while V1 still moves towards its final value
    let step = $v1_settled - $v1_before
    let missing = ($v1_settled - $v1_normal)*cint
    if step < 0
      let missing = -missing
    end
    let missing_ff = missing/vreference*1e15
    let error_pct = abs(missing)/fullscale*100
    let step_mv = step*1e3
    echo "step_span{$span}_bit{$bit}_mv = $&step_mv"
    echo "missing_span{$span}_bit{$bit}_ff = $&missing_ff"
    echo "error_span{$span}_bit{$bit}_pct = $&error_pct"
    if error_pct > $worst_pct
      set worst_pct = $&error_pct
    end
    let size_ff = abs(missing_ff)
    if size_ff > $worst_ff
      set worst_ff = $&size_ff
    end
  end
end

if $ok = 1
  echo "error_pct = $worst_pct"
  echo "missing_ff = $worst_ff"
else
  echo "settling: a measure failed, no figure printed"
end
rusage totalcputime
.endc
.end
