.subckt column_driver din oppose d db bltp bltn blfp blfn vdda vddp vss
* RAIL LOADS
XLTP bltp vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ about 12 kohm, sets the copy signal
XLFP blfp vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ twin of XLTP
XLTN bltn vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1134 as=0.1134 pd=1.38 ps=1.38     $ about 12 kohm, matches the P loads
XLFN blfn vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1134 as=0.1134 pd=1.38 ps=1.38     $ twin of XLTN

* OPPOSING PATHS, a phantom source against the value being copied
* Path a draws from bltp while d is high, path b from blfp while it is low.
XOAP bltp vss oa1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ long L sets about 4.5 uA, 55 mV on a load
XOAE oa1 oppose oa2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38   $ switch, minimum
XOAD oa2 d blfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38       $ switch, minimum
XOBP blfp vss ob1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ twin of XOAP
XOBE ob1 oppose ob2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38   $ twin of XOAE
XOBD ob2 db bltn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38      $ twin of XOAD

* DIN DRIVERS, d follows din
XI1P dinb din vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22  $ input stage
XI1N dinb din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ input stage
XI2P d dinb vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4536 as=0.4536 pd=3.9 ps=3.9      $ drives the IOcell load device
XI2N d dinb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4536 as=0.4536 pd=3.9 ps=3.9        $ pulls its node low through XWF
XI3P db d vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4536 as=0.4536 pd=3.9 ps=3.9        $ same drive as d
XI3N db d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4536 as=0.4536 pd=3.9 ps=3.9          $ same drive as d
.ends column_driver
