.subckt column_driver din oppose d db bltp bltn blfp blfn vdda vddp vss
* RAIL LOADS
XLTP bltp vss vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58      $ about 3 kohm at tt, stiff enough that a write source at the top read code keeps its rail within 300 mV
XLFP blfp vss vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58      $ twin of XLTP
XLTN bltn vdda vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ about 6 kohm, the larger share of the copy signal, tracks the access device
XLFN blfn vdda vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ twin of XLTN

* OPPOSING PATHS, a phantom source against the value being copied
* Path a draws from bltp while d is high, path b from blfp while it is low.
XOAP bltp vss oa1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ pull-up side of the phantom source, on while its path conducts
XOAE oa1 oppose oa2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ long nfet sets 75 to 110 mV of phantom signal over the corners, tracks the IOcell offset
XOAD oa2 d blfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38       $ switch, minimum
XOBP blfp vss ob1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ twin of XOAP
XOBE ob1 oppose ob2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ twin of XOAE
XOBD ob2 db bltn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38      $ twin of XOAD

* DIN DRIVERS, d follows din
XI1P dinb din vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ input stage, fanout of four
XI1N dinb din vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ input stage, fanout of four
XI2P d dinb vddp vddp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3      $ holds d while the IOcell's access device draws through XWF in a write
XI2N d dinb vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3        $ pulls its node low through XWF
XI3P db d vddp vddp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3        $ same drive as d
XI3N db d vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3          $ same drive as d
.ends column_driver
