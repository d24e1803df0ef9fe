lowest plate voltages of both DAC branches inside the running modulator
.include $ROOT/spice/cdc_int2_net.sp
.include $ROOT/spice/cdc_int2.sp
.include $ROOT/spice/cdc_modulator.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period=195.3125n
.param span=0
.param cycles=24
.param t0={6.5*period}     ; rising CLK edge of cycle 0

* SUPPLIES AND REFERENCE
* Both ramp from zero, so the bias starts up in the transient.
vsup vdd 0 pwl(0 0 0.5u {vdd})
vref_src vref_in 0 pwl(0 0 0.5u {vref})
xrref vref_in vref 0 rppd w=2u l=0.7u b=0

* SENSOR AS IN THE CONVERSION
.param csense={2p+span*2p}
.param wsense={(-0.16 + sqrt(0.0256 + 6*csense*1e15))/3*1e-6}
.param wpar={(-0.16 + sqrt(0.0256 + 6*0.5p*1e15))/3*1e-6}
xcx sensor_cap 0 cap_cmim w={wsense} l={wsense}
xrs sense sensor_cap 0 rppd w=1e-6 l=3.58e-6 b=0
xcp sense 0 cap_cmim w={wpar} l={wpar}

* CLOCK, ENABLE AND CODES
vclk clk_src 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
xclk clk clk_src vdd 0 sg13g2_inv_1
ren vdd en 1k
* OFFSET = 29, GAIN = 7
roff5 offset5 0 1k
roff4 offset4 vdd 1k
roff3 offset3 vdd 1k
roff2 offset2 vdd 1k
roff1 offset1 0 1k
roff0 offset0 vdd 1k
rgain3 gain3 0 1k
rgain2 gain2 vdd 1k
rgain1 gain1 vdd 1k
rgain0 gain0 vdd 1k

* PARK SIGNALS AS THE CONTROL LAUNCHES THEM
* Both are high through the start-up. PARK1 falls in phi2 of cycle 0 and PARK2 at the
* start of cycle 1, each 2 ns after its clock edge.
vpark1 park1_src 0 pwl(0 0 0.5u {vdd} {t0+period/2+1.5n} {vdd} {t0+period/2+2.5n} 0)
vpark2 park2_src 0 pwl(0 0 0.5u {vdd} {t0+period+1.5n} {vdd} {t0+period+2.5n} 0)
xbpark1 park1 park1_src vdd 0 sg13g2_buf_2
xbpark2 park2 park2_src vdd 0 sg13g2_buf_2

* MODULATOR
* The loop is closed by its own comparator, so each span brings both bits in the density
* that the conversion gives it.
xmod sense vref clk park1 park2 en offset5 offset4 offset3 offset2 offset1 offset0
+ gain3 gain2 gain1 gain0 bit vdd 0 cdc_modulator
xbit bit_load bit vdd 0 sg13g2_buf_1

.csparam vsupply={vdd} t_cycle0={t0} n_cycles={cycles}
* a netlist option, so that it holds through the reset before each span
.option method=gear reltol=1e-4

.control
set num_threads=1
set xtrtol=7
save clk bit xmod.xint1.xnet.top xmod.xint2.xnet.c6b
+ xmod.xint1.xnet.xoffset.df xmod.xint1.xnet.xoffset.d[0] xmod.xint1.xnet.xoffset.d[1]
+ xmod.xint1.xnet.xoffset.d[2] xmod.xint1.xnet.xoffset.d[3] xmod.xint1.xnet.xoffset.d[4]
+ xmod.xint1.xnet.xoffset.d[5] xmod.xint1.xnet.xref.d[0] xmod.xint1.xnet.xref.d[1]
+ xmod.xint1.xnet.xref.d[2] xmod.xint1.xnet.xref.d[3] xmod.xint1.xnet.xref.d[4]
let period = 195.3125e-9
let half = vsupply / 2
let t_from = t_cycle0 + period
let t_stop = t_cycle0 + (n_cycles + 1) * period
let lowest = vector(4)
let lowest = lowest + 10

foreach span 0 1
  alterparam span=$span
  reset
  tran 0.5n $&t_stop

* BITS OF CYCLES 1 TO N
  let ones = 0
  let c = 1
  while c le n_cycles
    let sample = t_cycle0 + (c + 0.5) * period
    let level = -1
    meas tran level find v(bit) at=$&sample
    if level lt -0.5
      echo "error: bit of cycle $&c not read"
      quit 2
    end
    let ones = ones + (level gt half)
    let c = c + 1
  end
  let zeros = n_cycles - ones
  echo "ones_span$span = $&ones"
  echo "zeros_span$span = $&zeros"
  if ones lt 1 or zeros lt 1
    echo "error: span $span brought only one bit value"
    quit 2
  end

* LOWEST VOLTAGE OF EACH GROUP
* Groups: the shared top plate, the offset array's bottom plates, the reference
* array's bottom plates and the C6 plate of integrator 2.
  foreach node xmod.xint1.xnet.top
    let low = 10
    meas tran low min v($node) from=$&t_from to=$&t_stop
    if low gt 9
      echo "error: no minimum of $node"
      quit 2
    end
    if low lt lowest[0]
      let lowest[0] = low
    end
  end
  foreach node xmod.xint1.xnet.xoffset.df xmod.xint1.xnet.xoffset.d[0] xmod.xint1.xnet.xoffset.d[1] xmod.xint1.xnet.xoffset.d[2] xmod.xint1.xnet.xoffset.d[3] xmod.xint1.xnet.xoffset.d[4] xmod.xint1.xnet.xoffset.d[5]
    let low = 10
    meas tran low min v($node) from=$&t_from to=$&t_stop
    if low gt 9
      echo "error: no minimum of $node"
      quit 2
    end
    if low lt lowest[1]
      let lowest[1] = low
    end
  end
  foreach node xmod.xint1.xnet.xref.d[0] xmod.xint1.xnet.xref.d[1] xmod.xint1.xnet.xref.d[2] xmod.xint1.xnet.xref.d[3] xmod.xint1.xnet.xref.d[4]
    let low = 10
    meas tran low min v($node) from=$&t_from to=$&t_stop
    if low gt 9
      echo "error: no minimum of $node"
      quit 2
    end
    if low lt lowest[2]
      let lowest[2] = low
    end
  end
  foreach node xmod.xint2.xnet.c6b
    let low = 10
    meas tran low min v($node) from=$&t_from to=$&t_stop
    if low gt 9
      echo "error: no minimum of $node"
      quit 2
    end
    if low lt lowest[3]
      let lowest[3] = low
    end
  end
end

let top_min_v = lowest[0]
let offset_min_v = lowest[1]
let ref_min_v = lowest[2]
let c6_min_v = lowest[3]
let plate_min_v = vecmin(lowest)
echo "top_min_v = $&top_min_v"
echo "offset_min_v = $&offset_min_v"
echo "ref_min_v = $&ref_min_v"
echo "c6_min_v = $&c6_min_v"
echo "plate_min_v = $&plate_min_v"
rusage totalcputime
.endc
.end
