.subckt pulse_generator clk rst_n sleep we_q replica_preset vr vw en rp wp src_row io_we replica_io_we q_en vddp vss

* ENABLE, en = rst_n and not sleep
Xsl sleep sleep_n vddp vss pg_inv wp=0.84 wn=0.42 l=0.15
Xen1 rst_n sleep_n en_n vddp vss pg_nand2 wp=0.84 wn=0.84 l=0.15
Xen2 en_n en vddp vss pg_inv wp=1.68 wn=0.84 l=0.15

* HOLD-OFF, two rising edges after en
Xck1 clk ckb vddp vss pg_inv wp=1.68 wn=0.84 l=0.15
Xck2 ckb ck vddp vss pg_inv wp=3.36 wn=1.68 l=0.15
Xh1 vddp ck ckb en h1 vddp vss pg_dffr
Xh2 h1 ck ckb en ok vddp vss pg_dffr

* CLOCK DELAYS, read start after decode, write start after the IOcell load
Xd1 ck c1 vddp vss pg_inv wp=0.42 wn=0.42 l=0.25
Xd2 c1 c2 vddp vss pg_inv wp=0.42 wn=0.42 l=0.25
Xd3 c2 c3 vddp vss pg_inv wp=0.42 wn=0.42 l=0.25
Xd4 c3 ck_read vddp vss pg_inv wp=0.84 wn=0.42 l=0.25
Xd5 ck_read c5 vddp vss pg_inv wp=0.42 wn=0.42 l=0.6
Xd6 c5 c6 vddp vss pg_inv wp=0.42 wn=0.42 l=0.6
Xd7 c6 c7 vddp vss pg_inv wp=0.42 wn=0.42 l=0.6
Xd8 c7 ck_load vddp vss pg_inv wp=0.42 wn=0.42 l=0.6
Xd9 ck_load c9 vddp vss pg_inv wp=0.42 wn=0.42 l=0.5
Xd10 c9 ck_write vddp vss pg_inv wp=0.42 wn=0.42 l=0.5

* IOCELL LOAD, from ck_read to ck_load in a write; rows are the source in a read
Xw1 we_q we_n vddp vss pg_inv wp=0.84 wn=0.42 l=0.15
Xw2 we_n we_b vddp vss pg_inv wp=0.84 wn=0.42 l=0.15
Xw3 we_b src_row vddp vss pg_inv wp=3.36 wn=1.68 l=0.15
Xl1 ok we_q ck_read c9 load_n vddp vss pg_nand4
Xl2 load_n io_we vddp vss pg_inv wp=6 wn=3 l=0.15

* START, clk-gated so that the falling edge ends every access
Xs1 we_n ck_read sr_n vddp vss pg_nand2 wp=0.84 wn=0.84 l=0.15
Xs2 we_q ck_write sw_n vddp vss pg_nand2 wp=0.84 wn=0.84 l=0.15
Xs3 sr_n sw_n start vddp vss pg_nand2 wp=0.84 wn=0.84 l=0.15
Xs4 ok ck start go_n vddp vss pg_nand3
Xs5 go_n go vddp vss pg_inv wp=1.68 wn=0.84 l=0.15
Xs6 go g1 vddp vss pg_inv wp=0.42 wn=0.42 l=0.6
Xs7 g1 go_w vddp vss pg_inv wp=0.42 wn=0.42 l=0.6

* TIMING REPLICA LINES
Xrs vddp vddp vss rp wp vr vw line_s vddp vss row_driver
Xrd vddp vss vddp rp wp vr vw line_d vddp vss row_driver
Xcls line_s vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
Xcld line_d vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* TIMING REPLICA SOURCE, held at t = 1
XSPT st sf rtp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1134 as=0.1134 pd=1.38 ps=1.38     $ array cell device
XSNT st sf rtn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22      $ array cell device
XSPF sf st rfp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1134 as=0.1134 pd=1.38 ps=1.38     $ array cell device
XSNF sf st rfn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22      $ array cell device
XSAX st line_s sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1134 as=0.1134 pd=1.38 ps=1.38   $ array cell device
XSHF sf preset vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54      $ as the IOcell load device
XSHT st vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54         $ dummy, balances XSHF

* TIMING REPLICA DESTINATION, preset to f = 0 while clk is low
XDPT dt df rtp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1134 as=0.1134 pd=1.38 ps=1.38     $ array cell device
XDNT dt df rtn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22      $ array cell device
XDPF df dt rfp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1134 as=0.1134 pd=1.38 ps=1.38     $ array cell device
XDNF df dt rfn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22      $ array cell device
XDAX dt line_d df vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1134 as=0.1134 pd=1.38 ps=1.38   $ array cell device
XDHF df preset vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54      $ as the IOcell load device
XDHT dt vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54         $ dummy, balances XDHF
Xpr0 ck_read ck_read_n vddp vss pg_inv wp=0.84 wn=0.42 l=0.15
Xpr1 ck_read_n en clk_low_n vddp vss pg_nand2n
Xpr2 clk_low_n preset vddp vss pg_inv wp=0.84 wn=0.42 l=0.15

* TIMING REPLICA RAILS, loaded like a column
* The wire caps include about 4 fF a rail for the junctions of fifteen idle cells.
XLTP rtp vss vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1134 as=0.1134 pd=1.38 ps=1.38  $ as the column load
XLFP rfp vss vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1134 as=0.1134 pd=1.38 ps=1.38  $ as the column load
XLTN rtn vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1134 as=0.1134 pd=1.38 ps=1.38   $ as the column load
XLFN rfn vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1134 as=0.1134 pd=1.38 ps=1.38   $ as the column load
Xwtp rtp vss sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
Xwtn rtn vss sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
Xwfp rfp vss sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85
Xwfn rfn vss sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85

* COPY DETECTORS, collapse seen as dt falling, regeneration as either node rising
* Regeneration in either direction ends rp, so a replica copy that falls back to
* its preset still closes the pulses and opens the output latches.
XCP col dt vddp vddp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54      $ strong, trip near 1.0 V
XCN col dt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1134 as=0.1134 pd=1.38 ps=1.38      $ weak, trip near 1.0 V
XGP reg_n df vddp vddp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54    $ strong, trip near 1.2 V
XGN reg_n df vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ weak, trip near 1.2 V
XMP1 vddp df vddp vddp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54   $ dummy gate, balances XCP
XMN1 vss df vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1134 as=0.1134 pd=1.38 ps=1.38     $ dummy gate, balances XCN
XBP back_n dt vddp vddp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54   $ twin of XGP on the other node
XBN back_n dt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1134 as=0.1134 pd=1.38 ps=1.38   $ twin of XGN on the other node
Xcn col col_n1 vddp vss pg_inv wp=0.42 wn=0.42 l=0.6
Xcd col_n1 col_d vddp vss pg_inv wp=0.42 wn=0.42 l=0.6
Xce col_d col_n vddp vss pg_inv wp=0.84 wn=0.42 l=0.15
Xrg1 reg_n back_n either vddp vss pg_nand2 wp=0.42 wn=0.42 l=0.15
Xrg2 either col_q ck_read reg_set_n vddp vss pg_nand3

* SEEN LATCHES, set by the detectors, cleared while the delayed clock is low
* The collapse latch is set through a short delay, so the destination collapses
* further before wp closes.
Xc1 col_n col_q_n col_q vddp vss pg_nand2 wp=0.42 wn=0.42 l=0.15
Xc2 ck_read col_q col_q_n vddp vss pg_nand2 wp=0.42 wn=0.42 l=0.15
Xg1 reg_set_n reg_q_n reg_q vddp vss pg_nand2 wp=0.42 wn=0.42 l=0.15
Xg2 ck_read reg_q reg_q_n vddp vss pg_nand2 wp=0.42 wn=0.42 l=0.15

* PULSES into 17 row drivers
Xp1 go reg_q_n rp_n vddp vss pg_nand2 wp=2 wn=2 l=0.15
Xp2 rp_n rp_m vddp vss pg_inv wp=2 wn=1 l=0.15
Xp3 rp_m rp_b vddp vss pg_inv wp=8 wn=4 l=0.15
Xp4 rp_b rp vddp vss pg_inv wp=32 wn=16 l=0.15
Xq1 go_w col_q_n go wp_n vddp vss pg_nand3
Xq2 wp_n wp_m vddp vss pg_inv wp=2 wn=1 l=0.15
Xq3 wp_m wp_b vddp vss pg_inv wp=8 wn=4 l=0.15
Xq4 wp_b wp vddp vss pg_inv wp=32 wn=16 l=0.15

* OUTPUT LATCH ENABLE, from regeneration to the falling edge in a read
Xo1 we_n reg_q ok qe_n vddp vss pg_nand3
Xo2 qe_n qe_m vddp vss pg_inv wp=2 wn=1 l=0.15
Xo3 qe_m qe_b vddp vss pg_inv wp=2 wn=1 l=0.15
Xo4 qe_b q_en vddp vss pg_inv wp=8 wn=4 l=0.15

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

.subckt pg_nand4 a b c d y vddp vss
XPA y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB y b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC y c vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD y d vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA y a x1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNB x1 b x2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNC x2 c x3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XND x3 d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends pg_nand4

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
