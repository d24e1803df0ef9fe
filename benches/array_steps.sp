code steps of both trim arrays, from the capacitance of every binary group
.param vdd_value={vdd}

* SUPPLIES
vdd vdd 0 {vdd}
vref vref_src 0 dc {vref} ac 1
xrref vref_src vref 0 rppd w=2u l=0.7u b=0 m=1

* PHASES AND BIT
* Both arrays rest in phi1 with y = +1, so every selected bottom plate sits on VREF
* through its own switch.
xrp1d vdd p1d 0 rppd w=0.5u l=1.7u b=0 m=1
xrp1dn p1d_n 0 0 rppd w=0.5u l=1.7u b=0 m=1
xrp2d p2d 0 0 rppd w=0.5u l=1.7u b=0 m=1
xrp2dn vdd p2d_n 0 rppd w=0.5u l=1.7u b=0 m=1
xrbit vdd bit 0 rppd w=0.5u l=1.7u b=0 m=1
xrbitn bit_n 0 0 rppd w=0.5u l=1.7u b=0 m=1

* CODES
voff0 off0_src 0 0
voff1 off1_src 0 0
voff2 off2_src 0 0
voff3 off3_src 0 0
voff4 off4_src 0 0
voff5 off5_src 0 0
vgain0 gain0_src 0 0
vgain1 gain1_src 0 0
vgain2 gain2_src 0 0
vgain3 gain3_src 0 0
xroff0 off0_src off0 0 rppd w=0.5u l=1.7u b=0 m=1
xroff1 off1_src off1 0 rppd w=0.5u l=1.7u b=0 m=1
xroff2 off2_src off2 0 rppd w=0.5u l=1.7u b=0 m=1
xroff3 off3_src off3 0 rppd w=0.5u l=1.7u b=0 m=1
xroff4 off4_src off4 0 rppd w=0.5u l=1.7u b=0 m=1
xroff5 off5_src off5 0 rppd w=0.5u l=1.7u b=0 m=1
xrgain0 gain0_src gain0 0 rppd w=0.5u l=1.7u b=0 m=1
xrgain1 gain1_src gain1 0 rppd w=0.5u l=1.7u b=0 m=1
xrgain2 gain2_src gain2 0 rppd w=0.5u l=1.7u b=0 m=1
xrgain3 gain3_src gain3 0 rppd w=0.5u l=1.7u b=0 m=1

* ARRAYS
* Each top plate is held at VSS by a meter, as the summing node holds it.
xoffset topo vref p1d p1d_n p2d p2d_n off5 off4 off3 off2 off1 off0 vdd 0 cdc_offset_array
vtopo topo 0 0
xref topr vref p1d p2d bit bit_n gain3 gain2 gain1 gain0 vdd 0 cdc_ref_array
vtopr topr 0 0

.csparam vdd_v={vdd}

.control
set num_threads=1

* CAPACITANCE OF EACH ONE-HOT CODE
* Offset codes 0, 1, 2, 4, 8, 16, 32, 63 and gain codes 0, 1, 2, 4, 8, 15, read as the AC
* current through each meter at 10 kHz
let co = vector(8)
let cr = vector(8)
let n = 0
while n < 8
  foreach bit 0 1 2 3 4 5
    alter voff$bit dc=0
  end
  foreach bit 0 1 2 3
    alter vgain$bit dc=0
  end
  if n gt 0
    if n lt 7
      let index = n - 1
      alter voff$&index dc=$&vdd_v
      if n lt 5
        alter vgain$&index dc=$&vdd_v
      end
    end
  end
  if n ge 5
    foreach bit 0 1 2 3
      alter vgain$bit dc=$&vdd_v
    end
  end
  if n eq 7
    foreach bit 0 1 2 3 4 5
      alter voff$bit dc=$&vdd_v
    end
  end
  ac lin 1 10k 10k
  let co[n] = mag(i(vtopo)) / (2 * pi * 10e3) * 1e15
  let cr[n] = mag(i(vtopr)) / (2 * pi * 10e3) * 1e15
  destroy
  let n = n + 1
end

* OFFSET ARRAY STEPS
* The unit is taken from the end points, and each major carry is compared with it.
let offset_unit_ff = (co[7] - co[0]) / 63
let offset_fixed_ff = co[0]
let worst_o = 0
let below = 0
let k = 0
while k < 6
  let group = co[k + 1] - co[0]
  let step_lsb = (group - below - offset_unit_ff) / offset_unit_ff
  if abs(step_lsb) gt abs(worst_o)
    let worst_o = step_lsb
  end
  let below = below + group
  let k = k + 1
end

* REFERENCE ARRAY STEPS
let ref_unit_ff = (cr[5] - cr[0]) / 15
let ref_fixed_ff = cr[0]
let worst_r = 0
let below = 0
let k = 0
while k < 4
  let group = cr[k + 1] - cr[0]
  let step_lsb = (group - below - ref_unit_ff) / ref_unit_ff
  if abs(step_lsb) gt abs(worst_r)
    let worst_r = step_lsb
  end
  let below = below + group
  let k = k + 1
end
let nominal_ref_ff = cr[0] + 7 * ref_unit_ff
let nominal_offset_ff = co[0] + 29 * offset_unit_ff

if offset_unit_ff le 0 or ref_unit_ff le 0
  echo "error: an array gives no step"
  quit 2
end
echo "offset_fixed_ff = $&offset_fixed_ff"
echo "offset_unit_ff = $&offset_unit_ff"
echo "offset_nominal_ff = $&nominal_offset_ff"
echo "offset_step_lsb = $&worst_o"
echo "ref_fixed_ff = $&ref_fixed_ff"
echo "ref_unit_ff = $&ref_unit_ff"
echo "ref_nominal_ff = $&nominal_ref_ff"
echo "ref_step_lsb = $&worst_r"
.endc
.end
