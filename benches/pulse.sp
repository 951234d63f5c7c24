pulse generator: read, write and the timing replica on bench levels
.option method=gear
Vd vdd 0 {vdd}
Vr vr0 0 {0.68*vdd}
Rr vr0 vr 200
Xcr vr 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vw vw0 0 {vdd}
Rw vw0 vw 200
Xcw vw 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vck ck0 0 PULSE(0 {vdd} 5n 150p 150p 9.85n 20n)
Rck ck0 clk 1k
Vrs rs0 0 PWL(0 0 2n 0 2.15n {vdd})
Rrs rs0 rst_n 1k
Vsl sleep 0 0
* we_q: read, read, write, read, write ...
Vwe we0 0 PWL(0 0 45.3n 0 45.45n {vdd} 65.3n {vdd} 65.45n 0 85.3n 0 85.45n {vdd} 105.3n {vdd} 105.45n 0)
Rwe we0 we_q 1k
Vwen wen0 0 PWL(0 {vdd} 45.3n {vdd} 45.45n 0 65.3n 0 65.45n {vdd} 85.3n {vdd} 85.45n 0 105.3n 0 105.45n {vdd})
Rwen wen0 we_n 1k
Vpre rpre 0 0
Xpg clk rst_n sleep 0 we_q we_n rpre vr vw en row_on io_on src_row io_we rio_we ropp q_en vdd 0 pulse_generator
* A column's N-rail load with 50 mV across, for its resistance beside wp
Vrl rl 0 0.05
XLN rl vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* loads: four group gates and wire, one driver, seventeen latch enables and IOcell loads
XCrow row_on 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCio io_on 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCqe q_en 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCwe io_we 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
.control
set num_threads=1
tran 10p 130n
wrdata pg.txt v(clk) v(xpg.rp) v(xpg.wp) v(row_on) v(io_on) v(q_en) v(io_we) v(xpg.df) v(xpg.dt) v(xpg.line_s) v(xpg.line_d) v(xpg.ok) v(xpg.go)
meas tran rp_width TRIG v(xpg.rp) VAL=0.9 RISE=1 TD=25n TARG v(xpg.rp) VAL=0.9 FALL=1 TD=25n
* The read at 65 ns and the write at 85 ns, from the clock edge. A measure that
* finds no edge leaves its preset of 99 ns, which fails the check below.
let half = v(vdd)[0] / 2
let r_wp_open = 99e-9
let r_wp_close = 99e-9
let r_rp_close = 99e-9
let r_q_en = 99e-9
let w_wp_close = 99e-9
let w_rp_close = 99e-9
meas tran r_wp_open TRIG v(clk) VAL=$&half RISE=1 TD=64n TARG v(xpg.wp) VAL=$&half RISE=1 TD=64n
meas tran r_wp_close TRIG v(clk) VAL=$&half RISE=1 TD=64n TARG v(xpg.wp) VAL=$&half FALL=1 TD=64n
meas tran r_rp_close TRIG v(clk) VAL=$&half RISE=1 TD=64n TARG v(xpg.rp) VAL=$&half FALL=1 TD=64n
meas tran r_q_en TRIG v(clk) VAL=$&half RISE=1 TD=64n TARG v(q_en) VAL=$&half RISE=1 TD=64n
meas tran w_wp_close TRIG v(clk) VAL=$&half RISE=1 TD=84n TARG v(xpg.wp) VAL=$&half FALL=1 TD=84n
meas tran w_rp_close TRIG v(clk) VAL=$&half RISE=1 TD=84n TARG v(xpg.rp) VAL=$&half FALL=1 TD=84n

* REPLICA COLLAPSE UNDER THE READ'S wp, split within a tenth of the supply
let r_collapsed = 99e-9
let collapse_level = -0.1 * v(vdd)[0]
let replica_split = v(xpg.df) - v(xpg.dt)
meas tran r_collapsed TRIG v(clk) VAL=$&half RISE=1 TD=64n TARG replica_split VAL=$&collapse_level RISE=1 TD=64n

* ENERGY FROM THE SUPPLY, one read and one write with their clock cycles
meas tran q_read INTEG i(Vd) FROM=64n TO=84n
meas tran q_write INTEG i(Vd) FROM=84n TO=104n
let read_energy_pj = -q_read * v(vdd)[0] * 1e12
meas tran i_rail FIND i(Vrl) AT=60n
let rail_load_n_kohm = -0.05 / i_rail / 1000
let write_energy_pj = -q_write * v(vdd)[0] * 1e12
* Each pulse must close before the clock falls, 10 ns after it rose; in a read
* wp closes before rp (the source pulse encloses the destination pulse) and q_en
* opens, and not before the replica has collapsed; in a write too wp closes
* before rp.
let pulse_errors = 0
if r_rp_close > 9.5e-9
  let pulse_errors = pulse_errors + 1
end
if r_wp_close > r_rp_close
  let pulse_errors = pulse_errors + 1
end
if r_q_en > 9.5e-9
  let pulse_errors = pulse_errors + 1
end
if w_rp_close > 9.5e-9
  let pulse_errors = pulse_errors + 1
end
if w_wp_close > w_rp_close
  let pulse_errors = pulse_errors + 1
end
if r_wp_close < r_collapsed
  let pulse_errors = pulse_errors + 1
end
let read_wp_ns = (r_wp_close - r_wp_open) * 1e9
let read_rp_close_ns = r_rp_close * 1e9
let read_q_en_ns = r_q_en * 1e9
let write_wp_close_ns = w_wp_close * 1e9
let read_collapse_margin_ns = (r_wp_close - r_collapsed) * 1e9
echo "read_wp_ns = $&read_wp_ns"
echo "read_rp_close_ns = $&read_rp_close_ns"
echo "read_q_en_ns = $&read_q_en_ns"
echo "write_wp_close_ns = $&write_wp_close_ns"
echo "read_collapse_margin_ns = $&read_collapse_margin_ns"
echo "rail_load_n_kohm = $&rail_load_n_kohm"
echo "read_energy_pj = $&read_energy_pj"
echo "write_energy_pj = $&write_energy_pj"
echo "pulse_errors = $&pulse_errors"
.endc
.end
