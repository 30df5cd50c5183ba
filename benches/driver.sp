amux_sw boost level over the input range

.include netlists/cmp_load.spice
.param input=0.9 tosupply=0

* supply and source
vdd vdd 0 {vdd}
vsrc src 0 {input + tosupply * (vdd - input)}
rsrc src pad 100
cpad pad 0 1p

* one channel, the hold stage and its load
xesd pad in vdd 0 amux_esd
xdut in samp trk trkb vdd 0 amux_sw
xhold samp hold pre_b rst vdd vdd 0 amux_hold
xload hold vdd 0 cmp_load

* track from 60 ns every 100 ns, edges in the clock generator's order
vrst rst_s 0 pulse({vdd} 0 60n 0.2n 0.2n 44n 100n)
vpre pre_s 0 pulse({vdd} 0 60.5n 0.2n 0.2n 39.5n 100n)
vtrkb trkb_s 0 pulse({vdd} 0 61n 0.2n 0.2n 42n 100n)
vtrk trk_s 0 pulse({vdd} 0 61.5n 0.2n 0.2n 39.5n 100n)
xi1 rst_s 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_2
xi2 rst_n 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
xi3 pre_s 0 0 vdd vdd pre_n sky130_fd_sc_hd__inv_2
xi4 pre_n 0 0 vdd vdd pre_b sky130_fd_sc_hd__inv_4
xi5 trkb_s 0 0 vdd vdd trkb_n sky130_fd_sc_hd__inv_1
xi6 trkb_n 0 0 vdd vdd trkb sky130_fd_sc_hd__inv_1
xi7 trk_s 0 0 vdd vdd trk sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(in) v(xdut.g) v(xdut.xboot.b) v(pre_b)
let ratio_min = 10
let ratio_max = 0
let lag_worst = 0
let floor_worst = 10
* An input of 0 stands for the supply itself.
foreach level 0.4 0.9 1.4 0
  if $level = 0
    alterparam tosupply = 1
  else
    alterparam input = $level
  end
  reset
  tran 0.1n 302n 0 0.1n
  meas tran boost find v(xdut.g) at=299n
  meas tran level find v(in) at=299n
  meas tran top find v(trk) at=299n
  let ratio = (boost - level) / top

  * Bottom plate at the sampling instant, and its lowest value from the first track on
  * Read just ahead of the pre_b edge, whose kick moves in and b alike
  meas tran sampled when v(pre_b)=0.1*top rise=3
  let ahead = sampled - 0.2e-9
  meas tran plate find v(xdut.xboot.b) at=$&ahead
  meas tran source find v(in) at=$&ahead
  meas tran floor min v(xdut.xboot.b) from=55n to=302n
  let lag = (plate - source) * 1000
  echo "input $level: boost ratio $&ratio, b - in at sampling $&lag mV, lowest b $&floor V"
  if abs(lag) > abs(lag_worst)
    let lag_worst = lag
  end
  if floor < floor_worst
    let floor_worst = floor
  end
  if ratio < ratio_min
    let ratio_min = ratio
  end
  if ratio > ratio_max
    let ratio_max = ratio
  end
end
echo "boost_ratio_min = $&ratio_min"
echo "boost_ratio_max = $&ratio_max"
echo "plate_lag_mv = $&lag_worst"
echo "plate_floor_v = $&floor_worst"
.endc
.end
