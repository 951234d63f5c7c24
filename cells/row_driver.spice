.subckt row_driver sel src dst rp wp vr vw line vddp vss

* READ SWITCH GATE, low while sel, src and rp are high
XRP1 gate_read rp vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ turns the switch off fast when rp falls
XRP2 gate_read src vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ static input
XRP3 gate_read sel vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ static input
XRN1 gate_read rp gr1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ 3-stack into the 48 um switch gate
XRN2 gr1 src gr2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58            $ 3-stack into the 48 um switch gate
XRN3 gr2 sel vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58            $ 3-stack into the 48 um switch gate

* WRITE SWITCH GATE, low while sel, dst and wp are high
XWP1 gate_write wp vddp vddp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ turns the switch off fast when wp falls
XWP2 gate_write dst vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ static input
XWP3 gate_write sel vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ static input
XWN1 gate_write wp gw1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ 3-stack into the 16 um switch gate
XWN2 gw1 dst gw2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58              $ 3-stack into the 16 um switch gate
XWN3 gw2 sel vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58              $ 3-stack into the 16 um switch gate

* LINE
* Only pfets pass the levels. The pull-down conducts only while both switch
* gates are high, and its nfets turn off before a falling gate opens a switch
* at the read level.
XSWR line gate_read vr vddp sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=65.8 ps=65.8      $ read level, little overdrive at ss
XSWW line gate_write vw vddp sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=23.66 ps=23.66     $ write level, more overdrive
XHR line gate_read hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 2-stack, line to 0 in about 0.3 ns
XHW hold gate_write vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 2-stack, line to 0 in about 0.3 ns
.ends row_driver
