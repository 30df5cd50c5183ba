amux_hold capacitance on hold over the hold range

.include netlists/cmp_load.spice
.param input=0.4

* hold stage in hold with the comparator load, hold swept over vdd - 0.985 Vin
vdd vdd 0 {vdd}
vctl ctl 0 {vdd}
vhold hold 0 dc {vdd - 0.985 * input} ac 1
xdut 0 hold ctl ctl vdd vdd 0 amux_hold
xload hold vdd 0 cmp_load

.control
set num_threads=1
let low = 1e9
let high = 0
let step = 0
foreach value 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
  alterparam input = $value
  reset
  ac lin 1 1meg 1meg
  let farads = -imag(i(vhold)) / (2 * pi * 1e6)
  let femto = farads * 1e15
  echo "input $value V: $&femto fF on hold"
  if femto < low
    let low = femto
  end
  if femto > high
    let high = femto
  end
end
let change = high - low
echo "cp_change_ff = $&change"
.endc
.end
