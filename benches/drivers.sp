drivers: output resistance and edges of the line drivers and the pulse generator's column controls
* The column's own bench drives its lines and controls from sources with these figures.
* Every line and control carries the load of seventeen columns: access gates, clamps,
* latch enables and wire. The cells and IOcells sit on ideal rails, which changes the
* gate loads little and keeps the deck short.
.option method=gear reltol=1e-3
* Read code 1 is where the macro's search settles at tt, ff and fs. Run ss and sf
* with --at code_read=3, near the code that it settled at there.
.param code_read=1
.param probe=0

* SUPPLIES
Vvdd vdd 0 {vdd}

* CLOCK AND CONTROL, through 1 kohm with 150 ps edges
* Edges at 5 and 25 ns are the hold-off, a read at 45, a write at 65 with a preset
* in its low half, a read at 85.
Vclk clk_s 0 PULSE(0 {vdd} 4.925n 0.15n 0.15n 9.85n 20n)
Rclk clk_s clk 1k
Vrst rst_s 0 PWL(0 0 2n 0 2.15n {vdd})
Rrst rst_s rst_n 1k
Vwe we_s 0 PWL(0 0 55.5n 0 55.65n {vdd} 75.5n {vdd} 75.65n 0)
Rwe we_s trim_we 1k
Vbusy busy_s 0 {vdd}
Rbusy busy_s busy 1k
* The search's preset of the replica IOcell, in the low half of the write
Vpre preset_s 0 PWL(0 0 75.3n 0 75.45n {vdd} 85.3n {vdd} 85.45n 0)
Rpre preset_s preset 1k

* READ CODE, TOP WRITE CODE
Vcr0 cr0_s 0 {vdd*(floor(code_read/1)-2*floor(code_read/2))}
Rcr0 cr0_s cr0 1k
Vcr1 cr1_s 0 {vdd*(floor(code_read/2)-2*floor(code_read/4))}
Rcr1 cr1_s cr1 1k
Vcr2 cr2_s 0 {vdd*(floor(code_read/4)-2*floor(code_read/8))}
Rcr2 cr2_s cr2 1k
Vcw cw 0 {vdd}

* PERIPHERY, the search's multiplexer selecting row 0
Xdec clk 0 0 0 0 0 busy 0 0 0 0 trim_we row_on
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 we_q we_n vdd 0 row_decoder
Xpg clk rst_n 0 busy we_q we_n preset vr vw en row_on io_on src_row io_we replica_io_we replica_oppose q_en vdd 0 pulse_generator
Xgen en cr0 cr1 cr2 cw cw cw vr vw vdd 0 vaxs_generator
Xrow0 on0 src_row we_q vr vw axs0 vdd 0 row_driver
Xrowio io_on we_q src_row vr vw io_axs vdd 0 row_driver

* PROBE CURRENTS, 20 uA into every measured node in the second run
Iaxs 0 axs0 {probe}
Iio 0 io_axs {probe}
Iwe 0 io_we {probe}
Irwe 0 replica_io_we {probe}
Iqe 0 q_en {probe}
Iopp 0 replica_oppose {probe}

* ROW LINE LOAD, seventeen cells and wire
Xc0 axs0 vdd 0 vdd 0 vdd 0 portless_cell
Xc1 axs0 vdd 0 vdd 0 vdd 0 portless_cell
Xc2 axs0 vdd 0 vdd 0 vdd 0 portless_cell
Xc3 axs0 vdd 0 vdd 0 vdd 0 portless_cell
Xc4 axs0 vdd 0 vdd 0 vdd 0 portless_cell
Xc5 axs0 vdd 0 vdd 0 vdd 0 portless_cell
Xc6 axs0 vdd 0 vdd 0 vdd 0 portless_cell
Xc7 axs0 vdd 0 vdd 0 vdd 0 portless_cell
Xc8 axs0 vdd 0 vdd 0 vdd 0 portless_cell
Xc9 axs0 vdd 0 vdd 0 vdd 0 portless_cell
Xc10 axs0 vdd 0 vdd 0 vdd 0 portless_cell
Xc11 axs0 vdd 0 vdd 0 vdd 0 portless_cell
Xc12 axs0 vdd 0 vdd 0 vdd 0 portless_cell
Xc13 axs0 vdd 0 vdd 0 vdd 0 portless_cell
Xc14 axs0 vdd 0 vdd 0 vdd 0 portless_cell
Xc15 axs0 vdd 0 vdd 0 vdd 0 portless_cell
Xc16 axs0 vdd 0 vdd 0 vdd 0 portless_cell
Xwire_axs0 axs0 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* IOCELL LINE AND CONTROL LOADS, sixteen data IOcells and the replica's
Xio0 io_axs io_we vdd 0 q_en dout0 vdd 0 vdd 0 vdd vdd 0 iocell
Xio1 io_axs io_we vdd 0 q_en dout1 vdd 0 vdd 0 vdd vdd 0 iocell
Xio2 io_axs io_we vdd 0 q_en dout2 vdd 0 vdd 0 vdd vdd 0 iocell
Xio3 io_axs io_we vdd 0 q_en dout3 vdd 0 vdd 0 vdd vdd 0 iocell
Xio4 io_axs io_we vdd 0 q_en dout4 vdd 0 vdd 0 vdd vdd 0 iocell
Xio5 io_axs io_we vdd 0 q_en dout5 vdd 0 vdd 0 vdd vdd 0 iocell
Xio6 io_axs io_we vdd 0 q_en dout6 vdd 0 vdd 0 vdd vdd 0 iocell
Xio7 io_axs io_we vdd 0 q_en dout7 vdd 0 vdd 0 vdd vdd 0 iocell
Xio8 io_axs io_we vdd 0 q_en dout8 vdd 0 vdd 0 vdd vdd 0 iocell
Xio9 io_axs io_we vdd 0 q_en dout9 vdd 0 vdd 0 vdd vdd 0 iocell
Xio10 io_axs io_we vdd 0 q_en dout10 vdd 0 vdd 0 vdd vdd 0 iocell
Xio11 io_axs io_we vdd 0 q_en dout11 vdd 0 vdd 0 vdd vdd 0 iocell
Xio12 io_axs io_we vdd 0 q_en dout12 vdd 0 vdd 0 vdd vdd 0 iocell
Xio13 io_axs io_we vdd 0 q_en dout13 vdd 0 vdd 0 vdd vdd 0 iocell
Xio14 io_axs io_we vdd 0 q_en dout14 vdd 0 vdd 0 vdd vdd 0 iocell
Xio15 io_axs io_we vdd 0 q_en dout15 vdd 0 vdd 0 vdd vdd 0 iocell
Xio16 io_axs replica_io_we vdd 0 q_en dout16 vdd 0 vdd 0 vdd vdd 0 iocell
Xwire_io_axs io_axs 0 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
Xwire_io_we io_we 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xwire_q_en q_en 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* REPLICA COLUMN DRIVER, the opposing paths' gates
Xdrv 0 replica_oppose d db vdd 0 vdd 0 vdd vdd 0 column_driver

.ic v(xio0.t)=0 v(xio0.f)={vdd} v(xio1.t)=0 v(xio1.f)={vdd} v(xio2.t)=0 v(xio2.f)={vdd} v(xio3.t)=0 v(xio3.f)={vdd}
.ic v(xio4.t)=0 v(xio4.f)={vdd} v(xio5.t)=0 v(xio5.f)={vdd} v(xio6.t)=0 v(xio6.f)={vdd} v(xio7.t)=0 v(xio7.f)={vdd}
.ic v(xio8.t)=0 v(xio8.f)={vdd} v(xio9.t)=0 v(xio9.f)={vdd} v(xio10.t)=0 v(xio10.f)={vdd} v(xio11.t)=0 v(xio11.f)={vdd}
.ic v(xio12.t)=0 v(xio12.f)={vdd} v(xio13.t)=0 v(xio13.f)={vdd} v(xio14.t)=0 v(xio14.f)={vdd} v(xio15.t)=0 v(xio15.f)={vdd}
.ic v(xio16.t)=0 v(xio16.f)={vdd}
.ic v(xc0.t)=0 v(xc0.f)={vdd} v(xc1.t)={vdd} v(xc1.f)=0 v(xc2.t)=0 v(xc2.f)={vdd} v(xc3.t)={vdd} v(xc3.f)=0
.ic v(xc4.t)=0 v(xc4.f)={vdd} v(xc5.t)={vdd} v(xc5.f)=0 v(xc6.t)=0 v(xc6.f)={vdd} v(xc7.t)={vdd} v(xc7.f)=0
.ic v(xc8.t)=0 v(xc8.f)={vdd} v(xc9.t)={vdd} v(xc9.f)=0 v(xc10.t)=0 v(xc10.f)={vdd} v(xc11.t)={vdd} v(xc11.f)=0
.ic v(xc12.t)=0 v(xc12.f)={vdd} v(xc13.t)={vdd} v(xc13.f)=0 v(xc14.t)=0 v(xc14.f)={vdd} v(xc15.t)={vdd} v(xc15.f)=0
.ic v(xc16.t)=0 v(xc16.f)={vdd}
.ic v(xpg.dt)={vdd} v(xpg.df)=0

.control
set num_threads=1
save vdd clk vr vw axs0 io_axs io_we replica_io_we q_en replica_oppose
tran 20p 100n
let half = v(vdd)[0] / 2
meas tran vr_level FIND v(vr) AT=44n
meas tran vw_level FIND v(vw) AT=44n
let vr10 = 0.1 * vr_level
let vr50 = 0.5 * vr_level
let vr90 = 0.9 * vr_level
let vw10 = 0.1 * vw_level
let vw50 = 0.5 * vw_level
let vw90 = 0.9 * vw_level
let vd10 = 0.1 * v(vdd)[0]
let vd90 = 0.9 * v(vdd)[0]

* READ AT 45 NS: the row line is the source, the IOcell line the destination
meas tran r_row_open TRIG v(clk) VAL=$&half RISE=3 TARG v(axs0) VAL=$&vr50 RISE=1 TD=45n
meas tran r_io_open TRIG v(clk) VAL=$&half RISE=3 TARG v(io_axs) VAL=$&vw50 RISE=1 TD=45n
meas tran r_io_close TRIG v(clk) VAL=$&half RISE=3 TARG v(io_axs) VAL=$&vw50 FALL=1 TD=45n
meas tran r_row_close TRIG v(clk) VAL=$&half RISE=3 TARG v(axs0) VAL=$&vr50 FALL=1 TD=45n
meas tran r_q_en_open TRIG v(clk) VAL=$&half RISE=3 TARG v(q_en) VAL=$&half RISE=1 TD=45n
meas tran r_q_en_close TRIG v(clk) VAL=$&half RISE=3 TARG v(q_en) VAL=$&half FALL=1 TD=45n
meas tran r_oppose_open TRIG v(clk) VAL=$&half RISE=3 TARG v(replica_oppose) VAL=$&half RISE=1 TD=45n
meas tran r_oppose_close TRIG v(clk) VAL=$&half RISE=3 TARG v(replica_oppose) VAL=$&half FALL=1 TD=45n
meas tran source_rise TRIG v(axs0) VAL=$&vr10 RISE=1 TD=45n TARG v(axs0) VAL=$&vr90 RISE=1 TD=45n
meas tran source_fall TRIG v(axs0) VAL=$&vr90 FALL=1 TD=45n TARG v(axs0) VAL=$&vr10 FALL=1 TD=45n
meas tran destination_rise TRIG v(io_axs) VAL=$&vw10 RISE=1 TD=45n TARG v(io_axs) VAL=$&vw90 RISE=1 TD=45n
meas tran destination_fall TRIG v(io_axs) VAL=$&vw90 FALL=1 TD=45n TARG v(io_axs) VAL=$&vw10 FALL=1 TD=45n
meas tran q_en_rise TRIG v(q_en) VAL=$&vd10 RISE=1 TD=45n TARG v(q_en) VAL=$&vd90 RISE=1 TD=45n
meas tran q_en_fall TRIG v(q_en) VAL=$&vd90 FALL=1 TD=45n TARG v(q_en) VAL=$&vd10 FALL=1 TD=45n
meas tran oppose_rise TRIG v(replica_oppose) VAL=$&vd10 RISE=1 TD=45n TARG v(replica_oppose) VAL=$&vd90 RISE=1 TD=45n
meas tran oppose_fall TRIG v(replica_oppose) VAL=$&vd90 FALL=1 TD=45n TARG v(replica_oppose) VAL=$&vd10 FALL=1 TD=45n

* WRITE AT 65 NS: the IOcell line is the source, the row line the destination
meas tran w_io_we_open TRIG v(clk) VAL=$&half RISE=4 TARG v(io_we) VAL=$&half RISE=1 TD=65n
meas tran w_io_we_close TRIG v(clk) VAL=$&half RISE=4 TARG v(io_we) VAL=$&half FALL=1 TD=65n
meas tran w_io_open TRIG v(clk) VAL=$&half RISE=4 TARG v(io_axs) VAL=$&vr50 RISE=1 TD=65n
meas tran w_row_open TRIG v(clk) VAL=$&half RISE=4 TARG v(axs0) VAL=$&vw50 RISE=1 TD=65n
meas tran w_row_close TRIG v(clk) VAL=$&half RISE=4 TARG v(axs0) VAL=$&vw50 FALL=1 TD=65n
meas tran w_io_close TRIG v(clk) VAL=$&half RISE=4 TARG v(io_axs) VAL=$&vr50 FALL=1 TD=65n
meas tran io_we_rise TRIG v(io_we) VAL=$&vd10 RISE=1 TD=65n TARG v(io_we) VAL=$&vd90 RISE=1 TD=65n
meas tran io_we_fall TRIG v(io_we) VAL=$&vd90 FALL=1 TD=65n TARG v(io_we) VAL=$&vd10 FALL=1 TD=65n
meas tran replica_io_we_rise TRIG v(replica_io_we) VAL=$&vd10 RISE=1 TD=65n TARG v(replica_io_we) VAL=$&vd90 RISE=1 TD=65n
meas tran replica_io_we_fall TRIG v(replica_io_we) VAL=$&vd90 FALL=1 TD=65n TARG v(replica_io_we) VAL=$&vd10 FALL=1 TD=65n
meas tran write_source_rise TRIG v(io_axs) VAL=$&vr10 RISE=1 TD=65n TARG v(io_axs) VAL=$&vr90 RISE=1 TD=65n
meas tran preset_close TRIG v(clk) VAL=$&half RISE=5 TARG v(replica_io_we) VAL=$&half FALL=1 TD=85n
meas tran write_destination_rise TRIG v(axs0) VAL=$&vw10 RISE=1 TD=65n TARG v(axs0) VAL=$&vw90 RISE=1 TD=65n

* STEADY POINTS for the output resistance, half way between each pulse's edges
meas tran o_source WHEN v(axs0)=$&vr50 RISE=1 TD=45n
meas tran e_source WHEN v(axs0)=$&vr50 FALL=1 TD=45n
meas tran o_destination WHEN v(io_axs)=$&vw50 RISE=1 TD=45n
meas tran e_destination WHEN v(io_axs)=$&vw50 FALL=1 TD=45n
meas tran o_q_en WHEN v(q_en)=$&half RISE=1 TD=45n
meas tran e_q_en WHEN v(q_en)=$&half FALL=1 TD=45n
meas tran o_oppose WHEN v(replica_oppose)=$&half RISE=1 TD=45n
meas tran e_oppose WHEN v(replica_oppose)=$&half FALL=1 TD=45n
meas tran o_io_we WHEN v(io_we)=$&half RISE=1 TD=65n
meas tran e_io_we WHEN v(io_we)=$&half FALL=1 TD=65n
let t_source = (o_source + e_source) / 2
let t_destination = (o_destination + e_destination) / 2
let t_q_en = (o_q_en + e_q_en) / 2
let t_oppose = (o_oppose + e_oppose) / 2
let t_io_we = (o_io_we + e_io_we) / 2
let t_idle = 44n
set t_source = $&t_source
set t_destination = $&t_destination
set t_q_en = $&t_q_en
set t_oppose = $&t_oppose
set t_io_we = $&t_io_we
set t_idle = $&t_idle
meas tran a_source FIND v(axs0) AT=$t_source
meas tran a_destination FIND v(io_axs) AT=$t_destination
meas tran a_q_en FIND v(q_en) AT=$t_q_en
meas tran a_oppose FIND v(replica_oppose) AT=$t_oppose
meas tran a_io_we FIND v(io_we) AT=$t_io_we
meas tran a_replica_io_we FIND v(replica_io_we) AT=$t_io_we
meas tran a_row_idle FIND v(axs0) AT=$t_idle
meas tran a_io_idle FIND v(io_axs) AT=$t_idle
meas tran a_io_we_low FIND v(io_we) AT=$t_idle
meas tran a_replica_io_we_low FIND v(replica_io_we) AT=$t_idle
meas tran a_q_en_low FIND v(q_en) AT=$t_idle
meas tran a_oppose_low FIND v(replica_oppose) AT=$t_idle

* EDGES AND TIMES
let vr_share = vr_level / v(vdd)[0]
let vw_share = vw_level / v(vdd)[0]
echo "vr_share = $&vr_share"
echo "vw_share = $&vw_share"
let ps = 1e12
let source_rise_ps = source_rise * ps
let source_fall_ps = source_fall * ps
let destination_rise_ps = destination_rise * ps
let destination_fall_ps = destination_fall * ps
let write_source_rise_ps = write_source_rise * ps
let write_destination_rise_ps = write_destination_rise * ps
let io_we_rise_ps = io_we_rise * ps
let io_we_fall_ps = io_we_fall * ps
let replica_io_we_rise_ps = replica_io_we_rise * ps
let replica_io_we_fall_ps = replica_io_we_fall * ps
let q_en_rise_ps = q_en_rise * ps
let q_en_fall_ps = q_en_fall * ps
let oppose_rise_ps = oppose_rise * ps
let oppose_fall_ps = oppose_fall * ps
echo "source_rise_ps = $&source_rise_ps"
echo "source_fall_ps = $&source_fall_ps"
echo "destination_rise_ps = $&destination_rise_ps"
echo "destination_fall_ps = $&destination_fall_ps"
echo "write_source_rise_ps = $&write_source_rise_ps"
echo "write_destination_rise_ps = $&write_destination_rise_ps"
echo "io_we_rise_ps = $&io_we_rise_ps"
echo "io_we_fall_ps = $&io_we_fall_ps"
echo "replica_io_we_rise_ps = $&replica_io_we_rise_ps"
echo "replica_io_we_fall_ps = $&replica_io_we_fall_ps"
echo "q_en_rise_ps = $&q_en_rise_ps"
echo "q_en_fall_ps = $&q_en_fall_ps"
echo "oppose_rise_ps = $&oppose_rise_ps"
echo "oppose_fall_ps = $&oppose_fall_ps"
let ns = 1e9
let read_row_open_ns = r_row_open * ns
let read_wp_open_ns = r_io_open * ns
let read_wp_close_ns = r_io_close * ns
let read_rp_close_ns = r_row_close * ns
let read_q_en_open_ns = r_q_en_open * ns
let read_q_en_close_ns = r_q_en_close * ns
let read_oppose_open_ns = r_oppose_open * ns
let read_oppose_close_ns = r_oppose_close * ns
let write_io_we_open_ns = w_io_we_open * ns
let write_io_we_close_ns = w_io_we_close * ns
let write_rp_open_ns = w_io_open * ns
let write_wp_open_ns = w_row_open * ns
let write_wp_close_ns = w_row_close * ns
let write_rp_close_ns = w_io_close * ns
echo "read_row_open_ns = $&read_row_open_ns"
echo "read_wp_open_ns = $&read_wp_open_ns"
echo "read_wp_close_ns = $&read_wp_close_ns"
echo "read_rp_close_ns = $&read_rp_close_ns"
echo "read_q_en_open_ns = $&read_q_en_open_ns"
echo "read_q_en_close_ns = $&read_q_en_close_ns"
echo "read_oppose_open_ns = $&read_oppose_open_ns"
echo "read_oppose_close_ns = $&read_oppose_close_ns"
echo "write_io_we_open_ns = $&write_io_we_open_ns"
echo "write_io_we_close_ns = $&write_io_we_close_ns"
echo "write_rp_open_ns = $&write_rp_open_ns"
echo "write_wp_open_ns = $&write_wp_open_ns"
echo "write_wp_close_ns = $&write_wp_close_ns"
echo "write_rp_close_ns = $&write_rp_close_ns"
let preset_close_ns = preset_close * ns
echo "preset_close_ns = $&preset_close_ns"

* SECOND RUN with the probe currents; the first run's vectors stay in plot tran1
alterparam probe=20u
reset
tran 20p 100n
meas tran b_source FIND v(axs0) AT=$t_source
meas tran b_destination FIND v(io_axs) AT=$t_destination
meas tran b_q_en FIND v(q_en) AT=$t_q_en
meas tran b_oppose FIND v(replica_oppose) AT=$t_oppose
meas tran b_io_we FIND v(io_we) AT=$t_io_we
meas tran b_replica_io_we FIND v(replica_io_we) AT=$t_io_we
meas tran b_row_idle FIND v(axs0) AT=$t_idle
meas tran b_io_idle FIND v(io_axs) AT=$t_idle
meas tran b_io_we_low FIND v(io_we) AT=$t_idle
meas tran b_replica_io_we_low FIND v(replica_io_we) AT=$t_idle
meas tran b_q_en_low FIND v(q_en) AT=$t_idle
meas tran b_oppose_low FIND v(replica_oppose) AT=$t_idle

* OUTPUT RESISTANCE
let ohm = 1 / 20u
let source_ohm = (b_source - tran1.a_source) * ohm
let destination_ohm = (b_destination - tran1.a_destination) * ohm
let line_low_ohm = (b_row_idle - tran1.a_row_idle) * ohm
let io_line_low_ohm = (b_io_idle - tran1.a_io_idle) * ohm
let io_we_high_ohm = (b_io_we - tran1.a_io_we) * ohm
let io_we_low_ohm = (b_io_we_low - tran1.a_io_we_low) * ohm
let replica_io_we_high_ohm = (b_replica_io_we - tran1.a_replica_io_we) * ohm
let replica_io_we_low_ohm = (b_replica_io_we_low - tran1.a_replica_io_we_low) * ohm
let q_en_high_ohm = (b_q_en - tran1.a_q_en) * ohm
let q_en_low_ohm = (b_q_en_low - tran1.a_q_en_low) * ohm
let oppose_high_ohm = (b_oppose - tran1.a_oppose) * ohm
let oppose_low_ohm = (b_oppose_low - tran1.a_oppose_low) * ohm
echo "source_ohm = $&source_ohm"
echo "destination_ohm = $&destination_ohm"
echo "line_low_ohm = $&line_low_ohm"
echo "io_line_low_ohm = $&io_line_low_ohm"
echo "io_we_high_ohm = $&io_we_high_ohm"
echo "io_we_low_ohm = $&io_we_low_ohm"
echo "replica_io_we_high_ohm = $&replica_io_we_high_ohm"
echo "replica_io_we_low_ohm = $&replica_io_we_low_ohm"
echo "q_en_high_ohm = $&q_en_high_ohm"
echo "q_en_low_ohm = $&q_en_low_ohm"
echo "oppose_high_ohm = $&oppose_high_ohm"
echo "oppose_low_ohm = $&oppose_low_ohm"
.endc
.end
