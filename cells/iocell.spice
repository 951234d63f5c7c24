.subckt iocell io_axs io_we d db q_en dout bltp bltn blfp blfn vdda vddp vss
* CORE
XPT t f bltp vdda sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58   $ L at the leakage floor, for gain at the collapsed level at ss, -40 C
XNT t f bltn vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58    $ short, regenerates from the collapsed level in about 1 ns at ss, -40 C; width for a 15 mV offset sigma
XPF f t blfp vdda sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58   $ mirror of XPT
XNF f t blfn vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58    $ mirror of XNT
XAX t io_axs f vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58       $ as wide as the core holds; stalls short of collapse within the 0.69 ns wp at fs, 85 C, and 4.0/0.2 lost writes at ss, -40 C

* LOAD AND WRITE CLAMP
* io_we stays high through a write's copy, so the IOcell cannot collapse as the
* source however strong its access device is.
XWF f io_we d vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58       $ holds f against XAX at the top read code at fs, 85 C
XWT t io_we db vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ twin of XWF keeps both nodes equally loaded

* SENSE
XSP fb f vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 $ small gate load on the node
XSN fb f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38   $ small gate load on the node
XDP vddp t vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 $ dummy, balances the gate load on t
XDN vss t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ dummy, balances the gate load on t

* LATCH
XEN q_enb q_en vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38 $ minimum, local enable inverter
XEM q_enb q_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ minimum, local enable inverter
XGN fb q_en m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38       $ input gate, minimum
XGP fb q_enb m vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38     $ input gate, minimum
XLP mb m vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38      $ forward inverter
XLN mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38        $ forward inverter
XKP1 k1 mb vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ keeper, clocked off while open
XKP2 m q_en k1 vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38     $ keeper, clocked off while open
XKN2 m q_enb k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38     $ keeper, clocked off while open
XKN1 k2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38      $ keeper, clocked off while open

* BUFFER
XBP1 ob mb vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54         $ taper stage
XBN1 ob mb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.135 as=0.135 pd=1.54 ps=1.54         $ taper stage
XBP2 dout ob vddp vddp sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54       $ 20 fF in about 100 ps
XBN2 dout ob vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54       $ 20 fF in about 100 ps
.ends iocell
