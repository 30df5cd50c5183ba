amux_core pad leakage of off channels

.include netlists/amux_core.spice
.include netlists/cmp_load.spice
.param level=0.4

* supply
vdd vdd 0 {vdd}

* every pad at the same level, channel 0 measured
vs0 s0 0 {level}
vs1 s1 0 {level}
rs0 s0 pad0 100
rs1 s1 pad1 100
rs2 s1 pad2 100
rs3 s1 pad3 100
cp0 pad0 0 1p
cp1 pad1 0 1p
cp2 pad2 0 1p
cp3 pad3 0 1p

* every channel in hold
vreq req_s 0 0
xireq1 req_s 0 0 vdd vdd req_b sky130_fd_sc_hd__inv_1
xireq2 req_b 0 0 vdd vdd trk_req sky130_fd_sc_hd__inv_4
xisel1 req_s 0 0 vdd vdd sel_b sky130_fd_sc_hd__inv_1
xisel2 sel_b 0 0 vdd vdd deselect sky130_fd_sc_hd__inv_2

* multiplexer and comparator load
xdut pad0 pad1 pad2 pad3 hold trk_req vdd deselect deselect deselect deselect vdd 0 amux_core
xload hold vdd 0 cmp_load

* Start in operation. pre_force keeps the state of the last initialisation, which this
* bench, with rst_n high and the supply up from the start, does not run.
.ic v(xdut.xclkgen.pre_force)=0

.control
set num_threads=1
save i(vs0)
let worst = 0
foreach value 0.4 0.9 1.4
  alterparam level = $value
  reset
  tran 1n 300n 0 5n
  meas tran current avg i(vs0) from=200n to=300n
  let leak_na = abs(current) * 1e9
  echo "pad at $value V: $&leak_na nA"
  if leak_na > worst
    let worst = leak_na
  end
end
echo "pad_na = $&worst"
.endc
.end
