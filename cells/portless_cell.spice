.subckt portless_cell axs bltp bltn blfp blfn vdda vss
* T INVERTER
XPT t f bltp vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ width holds the read current below collapse at sf, -40 C; L at the leakage floor
XNT t f bltn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ short, fast regeneration as a destination
* F INVERTER
XPF f t blfp vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ mirror of XPT
XNF f t blfn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ mirror of XNT
* ACCESS
XAX t axs f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ long enough that sf, -40 C keeps three read codes above the switch floor, short enough to collapse at vw at fs, 85 C
.ends portless_cell
