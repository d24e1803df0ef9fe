tg on resistance
.param vdd=1.2 vref=0.9
vdd vdd 0 {vdd}
vm a 0 0.6
ib b 0 dc -10u
xtg a b vdd 0 vdd 0 cdc_tg
.control
set num_threads=1
op
let ron = (v(b)-v(a))/10u
echo "ron = $&ron"
.endc
.end
