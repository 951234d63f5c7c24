.subckt portless_cell axs bltp bltn blfp blfn vdda vss
* T INVERTER
XPT t f bltp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ long L sets the read-current ceiling and cuts leakage
XNT t f bltn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22     $ long L for matching, twice the AXS width for the ratio
* F INVERTER
XPF f t blfp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ mirror of XPT
XNF f t blfn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22     $ mirror of XNT
* ACCESS
XAX t axs f vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1134 as=0.1134 pd=1.38 ps=1.38     $ weak, so the levels sit in the upper supply
.ends portless_cell
