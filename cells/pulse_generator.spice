.subckt pulse_generator clk rst_n sleep busy we_q we_n replica_preset vr vw en row_on io_on src_row io_we replica_io_we replica_oppose q_en vddp vss

* ENABLE, en = rst_n and not sleep
Xsl sleep sleep_n vddp vss pg_inv wp=0.84 wn=0.42 l=0.15
Xen1 rst_n sleep_n en_n vddp vss pg_nand2 wp=0.84 wn=0.84 l=0.15
Xen2 en_n en vddp vss pg_inv wp=1.68 wn=0.84 l=0.15

* HOLD-OFF, two rising edges after en
Xck1 clk ckb vddp vss pg_inv wp=1.68 wn=0.84 l=0.15
Xck2 ckb ck vddp vss pg_inv wp=2.52 wn=1.26 l=0.15
Xh1 vddp ck ckb en h1 vddp vss pg_dffr
Xh2 h1 ck ckb en ok vddp vss pg_dffr

* CLOCK DELAYS, read start after decode, write start after the IOcell load
* ck_read must follow we_n, or a write after a read opens a read pulse.
Xd1 ck c1 vddp vss pg_inv wp=0.42 wn=0.42 l=0.25
Xd2 c1 c2 vddp vss pg_inv wp=0.42 wn=0.42 l=0.25
Xd3 c2 c3 vddp vss pg_inv wp=0.42 wn=0.42 l=0.25
Xd4 c3 ck_read vddp vss pg_inv wp=0.84 wn=0.42 l=0.15
* The write chain starts in writes alone, so that reads do not toggle it.
Xd5 ck_read we_q c5 vddp vss pg_nand2 wp=0.42 wn=0.42 l=0.6
Xd6 c5 c6 vddp vss pg_inv wp=0.42 wn=0.42 l=0.6
Xd7 c6 c7 vddp vss pg_inv wp=0.42 wn=0.42 l=0.6
Xd8 c7 ck_load vddp vss pg_inv wp=0.42 wn=0.42 l=0.6
Xd9 ck_load c9 vddp vss pg_inv wp=0.42 wn=0.42 l=0.5
Xd10 c9 ck_write vddp vss pg_inv wp=0.42 wn=0.42 l=0.5

* IOCELL LOAD AND CLAMP, from ck_read to the end of a write; rows are the source in a read
* io_we stays high through the write's copy, which starts at ck_write, so that
* the IOcell cannot collapse as the source.
Xw2 we_n we_b vddp vss pg_inv wp=0.84 wn=0.42 l=0.15
Xw3 we_b src_row vddp vss pg_inv wp=3.36 wn=1.68 l=0.15
Xl1 ok we_q ck_read load_n vddp vss pg_nand3
Xl2 load_n io_we vddp vss pg_inv wp=6 wn=3 l=0.15

* START, clk-gated so that the falling edge ends every access
Xs1 we_n ck_read sr_n vddp vss pg_nand2 wp=0.84 wn=0.84 l=0.15
Xs2 we_q ck_write sw_n vddp vss pg_nand2 wp=0.84 wn=0.84 l=0.15
Xs3 sr_n sw_n start vddp vss pg_nand2 wp=0.84 wn=0.84 l=0.15
Xs4 ok ck start go_n vddp vss pg_nand3
Xs5 go_n go vddp vss pg_inv wp=1.68 wn=0.84 l=0.15
Xs6 go g1 vddp vss pg_inv wp=0.84 wn=0.42 l=0.15
Xs7 g1 go_w vddp vss pg_inv wp=0.84 wn=0.42 l=0.15
* The timers take go from buffers of their own, off the path that opens wp.
Xs8 go g2 vddp vss pg_inv wp=1.68 wn=0.84 l=0.15
Xs9 g2 go_t vddp vss pg_inv wp=1.68 wn=0.84 l=0.15

* TIMING REPLICA LINES, a quarter of a line each at a quarter of the driver
* Three idle cells with every rail at vss stand in for the rest of the row line's
* access gates, and three gates of the IOcell's access size for the IOcell line's.
Xrs rp vddp vss vr vw line_s vddp vss row_driver scale=0.25
Xrd wp vss vddp vr vw line_d vddp vss row_driver scale=0.25
Xls1 line_s vss vss vss vss vss vss portless_cell
Xls2 line_s vss vss vss vss vss vss portless_cell
Xls3 line_s vss vss vss vss vss vss portless_cell
Xwls line_s vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
Xwld line_d vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

* TIMING REPLICA SOURCE, an array cell held at t = 1
* Its F-side pull-up has no supply, so t = 1 is its only state. In that state
* the device is off in every cell, so the read current is an array cell's.
Xsrc line_s rtp rtn vss rfn vddp vss portless_cell

* TIMING REPLICA DESTINATION, preset to f = 0 while clk is low
* The collapse and regeneration detectors need both nodes, which the iocell
* cell does not bring out, so its core and load devices are repeated here.
XDPT dt df rtp vddp sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58     $ IOcell core device
XDNT dt df rtn vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58      $ IOcell core device
XDPF df dt rfp vddp sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58     $ IOcell core device
XDNF df dt rfn vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58      $ IOcell core device
XDAX dt line_d df vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ IOcell core device
XDHF df preset vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ as the IOcell load device
XDHT dt vss vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58       $ dummy, balances XDHF
XDS1 vss line_d vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ IOcell access gate, quarter line
XDS2 vss line_d vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ IOcell access gate, quarter line
XDS3 vss line_d vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ IOcell access gate, quarter line
Xpr0 ck_read ck_read_n vddp vss pg_inv wp=0.84 wn=0.42 l=0.15
Xpr1 ck_read_n en clk_low_n vddp vss pg_nand2n
Xpr2 clk_low_n preset vddp vss pg_inv wp=0.84 wn=0.42 l=0.15

* TIMING REPLICA RAILS, a column driver's loads
* The wire caps include about 4 fF a rail for the junctions of fifteen idle cells.
Xrail vss vss rail_d rail_db rtp rtn rfp rfn vddp vddp vss column_driver
Xwtp rtp vss sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
Xwtn rtn vss sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
Xwfp rfp vss sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
Xwfn rfn vss sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85

* COPY DETECTORS, one equal inverter on each node
* Collapse is dt falling below the trip, regeneration is df rising above it or
* dt rising back. Regeneration in either direction ends rp, so a replica copy
* that falls back to its preset still closes the pulses and opens the latches.
XCP col dt vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ strong against XCN, trip near 0.55 vddp
XCN col dt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ weak, long
XGP reg_n df vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twin of XCP, same load on both nodes
XGN reg_n df vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ twin of XCN
Xcn col col_n1 vddp vss pg_inv wp=0.42 wn=0.42 l=0.15
Xcd col_n1 col_d vddp vss pg_inv wp=0.42 wn=0.42 l=0.15
Xce col_d col_n vddp vss pg_inv wp=0.84 wn=0.42 l=0.15
Xrg1 reg_n col either vddp vss pg_nand2 wp=0.42 wn=0.42 l=0.15
Xrg2 either col_q ck_read reg_set_n vddp vss pg_nand3

* SEEN LATCHES, set by the detectors, cleared while the delayed clock is low
* The collapse latch is set through a short delay, so the destination collapses
* further before wp closes.
Xc1 col_n col_q_n col_q vddp vss pg_nand2 wp=0.42 wn=0.42 l=0.15
Xc2 ck_read col_q col_q_n vddp vss pg_nand2 wp=0.42 wn=0.42 l=0.15
Xg1 reg_set_n reg_q_n reg_q vddp vss pg_nand2 wp=0.42 wn=0.42 l=0.15
Xg2 ck_read reg_q reg_q_n vddp vss pg_nand2 wp=0.42 wn=0.42 l=0.15

* WRITE HOLD
* An array cell as the destination collapses more slowly than the IOcell that
* the replica copies, so in a write wp stays open five slow gates longer.
Xcw1 col_q we_q cw1 vddp vss pg_nand2 wp=0.42 wn=0.42 l=0.6
Xcw2 cw1 cw2 vddp vss pg_inv wp=0.42 wn=0.42 l=0.6
Xcw3 cw2 cw3 vddp vss pg_inv wp=0.42 wn=0.42 l=0.6
Xcw4 cw3 cw4 vddp vss pg_inv wp=0.42 wn=0.42 l=0.6
Xcw5 cw4 col_late_n vddp vss pg_inv wp=0.42 wn=0.42 l=0.6
Xcs2 col_late_n stop vddp vss pg_inv wp=0.42 wn=0.42 l=0.35     $ slow, keeps the write's wp within 50 ps of the first landing's
Xcs3 stop stop_n vddp vss pg_inv wp=0.84 wn=0.42 l=0.15

* RAIL TIMER, a read's wp from a copy of the N-rail load
* rt is precharged through an nfet to a threshold below vddp, so its swing, and
* the timer, shrink at 1.62 V and -40 C and grow at ff. It starts with wp, since
* the line's rise scales like a gate delay and would lengthen wp at ss.
XTP vddp g2 rt vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ source follower, rt to about vddp - Vt within the clock's low half
XTW rt we_n ta vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94       $ reads only; on top, so that a write shares no charge off rt
XTS ta go_t tx vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94       $ start with wp, a fifth of the load's resistance
XTL tx vddp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ copy of the column's XLTN, so the timer follows the N-rail resistance
XTC rt vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                      $ about 100 fF, wp of 0.82 ns at tt and 0.92 at ff
XTK rt td tk vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ keeper, pulls rt down once tripped, so wp cannot reopen
XTH tk go_t vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ keeper off between accesses, so that the precharge wins
XDU td g2 du vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ detector load, on in reads only
XDV du we_q vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ detector load, on in reads only
XDN td rt vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98         $ wide, so td trips near the nfet threshold; at 2.52 um the fast pfet tripped it early at fs
Xtb td t_busy vddp vss pg_inv wp=1.68 wn=0.84 l=0.15

* READ TIMER, the floor under a read's wp
* The first landing's two slow gates, kept as the floor. They close wp after the
* replica has collapsed at every corner but fs, where it stalls, and give the
* first landing's wp at ss, where read access has 2% of margin. A detector on
* the replica's nodes was tried as the floor and dropped, since its load slowed
* the replica.
Xt1 go_t tm1 vddp vss pg_inv wp=0.42 wn=0.42 l=0.6
Xt2 tm1 tm2 vddp vss pg_inv wp=0.42 wn=0.42 l=0.6
Xt3 we_n tm2 time_n vddp vss pg_nand2 wp=0.42 wn=0.42 l=0.15
Xt4 time_n time_d vddp vss pg_inv wp=0.42 wn=0.42 l=0.2     $ L sets wp at ss equal to the first landing's, 0.81 ns
Xt5 time_d g_busy vddp vss pg_inv wp=0.84 wn=0.42 l=0.15

* PULSES, rp for the source line and wp for the destination line
* A read's wp closes when both the rail timer and the read timer have run.
Xp1 go reg_q_n rp_n vddp vss pg_nand2 wp=0.84 wn=0.84 l=0.15
Xp2 rp_n rp vddp vss pg_inv wp=1.68 wn=0.84 l=0.15
Xq1 go_w stop_n go t_busy g_busy wp_n vddp vss pg_close
Xq2 wp_n wp vddp vss pg_inv wp=2.52 wn=1.26 l=0.15

* ROW AND IOCELL ENABLES
* A read takes the source pulse to the rows and the destination pulse to the
* IOcell line, a write the reverse. row_on goes on to the decoder's group gates.
Xm1 rp we_n rs_n vddp vss pg_nand2 wp=0.84 wn=0.84 l=0.15
Xm2 wp we_q ws_n vddp vss pg_nand2 wp=0.84 wn=0.84 l=0.15
Xm3 rs_n ws_n row_on vddp vss pg_nand2 wp=3 wn=2 l=0.15
Xm4 wp we_n is_n vddp vss pg_nand2 wp=0.84 wn=0.84 l=0.15
Xm5 rp we_q iw_n vddp vss pg_nand2 wp=0.84 wn=0.84 l=0.15
Xm6 is_n iw_n io_on vddp vss pg_nand2 wp=1.68 wn=1.26 l=0.15

* REPLICA OPPOSING PATHS, while the search runs and the source conducts
* The phantom source stops with rp. Left on after the real source has stopped, it
* would pull a slowly regenerating replica IOcell back at ss, -40 C.
Xv1 rp busy op_n vddp vss pg_nand2 wp=0.84 wn=0.84 l=0.15
Xv2 op_n replica_oppose vddp vss pg_inv wp=1.68 wn=0.84 l=0.15

* OUTPUT LATCH ENABLE, from regeneration to the falling edge in a read
Xo1 we_n reg_q ok qe_n vddp vss pg_nand3
Xo2 qe_n q_en vddp vss pg_inv wp=6 wn=3 l=0.15

* REPLICA COLUMN LOAD, the write load, or the search's preset once the delayed clock is low
Xrp1 replica_preset ck_read_n rpre_n vddp vss pg_nand2 wp=0.84 wn=0.84 l=0.15
Xrp2 load_n rpre_n rwe vddp vss pg_nand2 wp=0.84 wn=0.84 l=0.15
Xrp3 rwe rwe_n vddp vss pg_inv wp=0.84 wn=0.42 l=0.15
Xrp4 rwe_n replica_io_we vddp vss pg_inv wp=2 wn=1 l=0.15
.ends pulse_generator

.subckt pg_inv a y vddp vss wp=0.84 wn=0.42 l=0.15
XP y a vddp vddp sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends pg_inv

.subckt pg_nand2 a b y vddp vss wp=0.84 wn=0.84 l=0.15
XPA y a vddp vddp sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPB y b vddp vddp sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XNA y a x vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XNB x b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends pg_nand2

.subckt pg_nand2n a b y vddp vss
Xg a b y vddp vss pg_nand2 wp=0.84 wn=0.84 l=0.15
.ends pg_nand2n

.subckt pg_nand3 a b c y vddp vss
XPA y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB y b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC y c vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA y a x1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNB x1 b x2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNC x2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends pg_nand3

* y = not (a and b and c and (d or e))
.subckt pg_close a b c d e y vddp vss
XPA y a vddp vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPB y b vddp vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPC y c vddp vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPD y d pde vddp sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XPE pde e vddp vddp sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNA y a x1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNB x1 b x2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNC x2 c x3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XND x3 d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNE x3 e vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends pg_close

.subckt pg_tg a y on on_n vddp vss
XN y on a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP y on_n a vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pg_tg

.subckt pg_nor2 a b y vddp vss
XPA x a vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPB y b x vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pg_nor2

* Rising-edge flip-flop, cleared while en is low
.subckt pg_dffr d ck ckb en q vddp vss
Xclr en clr vddp vss pg_inv wp=0.84 wn=0.42 l=0.15
Xmi d a ckb ck vddp vss pg_tg
Xmg a en mb vddp vss pg_nand2 wp=0.84 wn=0.84 l=0.15
Xmf mb af vddp vss pg_inv wp=0.42 wn=0.42 l=0.3
Xmk af a ck ckb vddp vss pg_tg
Xsi mb s ck ckb vddp vss pg_tg
Xsg s clr q vddp vss pg_nor2
Xsf q sf vddp vss pg_inv wp=0.42 wn=0.42 l=0.3
Xsk sf s ckb ck vddp vss pg_tg
.ends pg_dffr
