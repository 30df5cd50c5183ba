amux_sw bootstrap driver

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include netlists/cmp_load.spice
.param vin=0.9 tosupply=0

* supplies and source
vdd vdd 0 {vdd}
vss vss 0 0
vsrc src 0 {vin + tosupply*(vdd - vin)}
rsrc src pad 100
cpad pad 0 1p

* device under test and its load
xesd pad in vdd vss amux_esd
xdut in samp trk trkb vdd vss amux_sw
xhold samp hold pre_b rst vdd vss amux_hold
xload hold vdd vss cmp_load

* control edges through kit inverters
vrst rst_s 0 pulse(0 {vdd} 0 0.2n 0.2n 58n 100n)
vpre pre_s 0 pulse(0 {vdd} 1n 0.2n 0.2n 57n 100n)
vtrkb trkb_s 0 pulse(0 {vdd} 3n 0.2n 0.2n 56n 100n)
vtrk trk_s 0 pulse({vdd} 0 4n 0.2n 0.2n 51n 100n)
xi1 rst_s vss vss vdd vdd rst_n sky130_fd_sc_hd__inv_2
xi2 rst_n vss vss vdd vdd rst sky130_fd_sc_hd__inv_2
xi3 pre_s vss vss vdd vdd pre_n sky130_fd_sc_hd__inv_2
xi4 pre_n vss vss vdd vdd pre_b sky130_fd_sc_hd__inv_4
xi5 trkb_s vss vss vdd vdd trkb_n sky130_fd_sc_hd__inv_1
xi6 trkb_n vss vss vdd vdd trkb sky130_fd_sc_hd__inv_1
xi7 trk_s vss vss vdd vdd trk sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(in) v(samp) v(hold) v(xdut.g) v(xdut.xboot.b) v(xdut.xboot.t) v(xdut.xboot.p) v(xdut.pw) v(trk) v(pre_b)
let ratio_min = 10
let ratio_max = 0
foreach level 0.4 0.9 1.4 supply
  if $level eq supply
    alterparam tosupply = 1
  else
    alterparam vin = $level
  end
  reset
  tran 20p 300n
  meas tran boost find v(xdut.g) at=245n
  meas tran input find v(in) at=245n
  let ratio = (boost - input) / vdd
  echo "level $level ratio $&ratio"
  if ratio < ratio_min
    let ratio_min = ratio
  end
  if ratio > ratio_max
    let ratio_max = ratio
  end
end
echo "boost_ratio_min = $&ratio_min"
echo "boost_ratio_max = $&ratio_max"
.endc
.end
