.subckt row_driver on src dst vr vw line vddp vss scale=1
* The timing replica uses scale = 0.25 on a quarter of a line, so that its
* lines rise as the array's do.

* SWITCH GATES, low while on and the line's role are high
XRP1 gate_read on vddp vddp sky130_fd_pr__pfet_01v8 w={max(2*scale,0.42)} l=0.15 ad={0.29*max(2*scale,0.42)} as={0.29*max(2*scale,0.42)} pd={2*max(2*scale,0.42)+0.58} ps={2*max(2*scale,0.42)+0.58} $ turns the switch off as on falls
XRP2 gate_read src vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static role input
XRN1 gate_read on gr1 vss sky130_fd_pr__nfet_01v8 w={max(3*scale,0.42)} l=0.15 ad={0.29*max(3*scale,0.42)} as={0.29*max(3*scale,0.42)} pd={2*max(3*scale,0.42)+0.58} ps={2*max(3*scale,0.42)+0.58} $ 2-stack, switch gate down in about 60 ps
XRN2 gr1 src vss vss sky130_fd_pr__nfet_01v8 w={max(3*scale,0.42)} l=0.15 ad={0.29*max(3*scale,0.42)} as={0.29*max(3*scale,0.42)} pd={2*max(3*scale,0.42)+0.58} ps={2*max(3*scale,0.42)+0.58} $ 2-stack, switch gate down in about 60 ps
XWP1 gate_write on vddp vddp sky130_fd_pr__pfet_01v8 w={max(2*scale,0.42)} l=0.15 ad={0.29*max(2*scale,0.42)} as={0.29*max(2*scale,0.42)} pd={2*max(2*scale,0.42)+0.58} ps={2*max(2*scale,0.42)+0.58} $ ends wp fast, which releases the destination
XWP2 gate_write dst vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static role input
XWN1 gate_write on gw1 vss sky130_fd_pr__nfet_01v8 w={max(1*scale,0.42)} l=0.15 ad={0.29*max(1*scale,0.42)} as={0.29*max(1*scale,0.42)} pd={2*max(1*scale,0.42)+0.58} ps={2*max(1*scale,0.42)+0.58} $ half the read gate's
XWN2 gw1 dst vss vss sky130_fd_pr__nfet_01v8 w={max(1*scale,0.42)} l=0.15 ad={0.29*max(1*scale,0.42)} as={0.29*max(1*scale,0.42)} pd={2*max(1*scale,0.42)+0.58} ps={2*max(1*scale,0.42)+0.58} $ half the read gate's

* LINE
* Only pfets pass the levels, so each switch and the pull-down form an inverter
* from its level, and the pull-down conducts only while both switches are off.
XSWR line gate_read vr vddp sky130_fd_pr__pfet_01v8 w={24*scale} l=0.15 ad={0.29*24*scale} as={0.29*24*scale} pd={2*24*scale+0.58} ps={2*24*scale+0.58} $ line to 90% in 0.14 ns at tt, 0.9 ns at ss with vr at 0.72 vdd
XSWW line gate_write vw vddp sky130_fd_pr__pfet_01v8 w={12*scale} l=0.15 ad={0.29*12*scale} as={0.29*12*scale} pd={2*12*scale+0.58} ps={2*12*scale+0.58} $ vw has twice the overdrive of vr
XHR line gate_read hold vss sky130_fd_pr__nfet_01v8 w={max(4*scale,0.42)} l=0.15 ad={0.29*max(4*scale,0.42)} as={0.29*max(4*scale,0.42)} pd={2*max(4*scale,0.42)+0.58} ps={2*max(4*scale,0.42)+0.58} $ 2-stack, line to 0 in about 0.2 ns
XHW hold gate_write vss vss sky130_fd_pr__nfet_01v8 w={max(4*scale,0.42)} l=0.15 ad={0.29*max(4*scale,0.42)} as={0.29*max(4*scale,0.42)} pd={2*max(4*scale,0.42)+0.58} ps={2*max(4*scale,0.42)+0.58} $ 2-stack, line to 0 in about 0.2 ns
.ends row_driver
