column copy: write 1 into row 0, preset the IOcell to 0, read row 0
.param vr=1.2 vw={vdd} opp=0
Xcol a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 aio iowe qen stiff din dout vdd vdd 0 sram_column
Vd vdd 0 {vdd}
Cl dout 0 20f
Vst stiff 0 {opp}
.ic v(xcol.xcell0.t)=0 v(xcol.xcell0.f)={vdd} v(xcol.xio.t)=0 v(xcol.xio.f)={vdd} v(xcol.xio.m)={vdd}
* idle rows
Va1 a1 0 0
Va2 a2 0 0
Va3 a3 0 0
Va4 a4 0 0
Va5 a5 0 0
Va6 a6 0 0
Va7 a7 0 0
Va8 a8 0 0
Va9 a9 0 0
Va10 a10 0 0
Va11 a11 0 0
Va12 a12 0 0
Va13 a13 0 0
Va14 a14 0 0
Va15 a15 0 0
* write 1 to row 0: load IOcell, io_axs source, axs0 destination
* read row 0 at 20 ns with IOcell preset 0 at 12 ns
Vdin din0 0 PWL(0 {vdd} 10n {vdd} 10.15n 0 30n 0 30.15n {vdd} 50n {vdd})
Rdin din0 din 1k
Vwe iowe0 0 PWL(0 0 0.1n 0 0.25n {vdd} 1.0n {vdd} 1.15n 0 12n 0 12.15n {vdd} 13n {vdd} 13.15n 0 32n 0 32.15n {vdd} 33n {vdd} 33.15n 0)
Rwe iowe0 iowe 500
Vaio aio0 0 PWL(0 0 1.2n 0 1.35n {vr} 4.0n {vr} 4.15n 0 20.4n 0 20.55n {vw} 21.8n {vw} 21.95n 0 40.4n 0 40.55n {vw} 41.8n {vw} 41.95n 0)
Raio aio0 aio 300
Va0 a00 0 PWL(0 0 1.5n 0 1.65n {vw} 2.8n {vw} 2.95n 0 20.1n 0 20.25n {vr} 23.0n {vr} 23.15n 0 40.1n 0 40.25n {vr} 43.0n {vr} 43.15n 0)
Ra0 a00 a0 300
Vqe qen0 0 PWL(0 0 23.2n 0 23.35n {vdd} 25n {vdd} 25.15n 0 43.2n 0 43.35n {vdd} 45n {vdd} 45.15n 0)
Rqe qen0 qen 500
.control
set num_threads=1
tran 10p 50n
meas tran c0t FIND v(xcol.xcell0.t) AT=10n
meas tran iof FIND v(xcol.xio.f) AT=19n
meas tran iof2 FIND v(xcol.xio.f) AT=25n
meas tran dout1 FIND v(dout) AT=26n
meas tran c0t2 FIND v(xcol.xcell0.t) AT=29n
meas tran c0t3 FIND v(xcol.xcell0.t) AT=49n
meas tran dout2 FIND v(dout) AT=46n
wrdata cc.txt v(xcol.xcell0.t) v(xcol.xcell0.f) v(xcol.xio.t) v(xcol.xio.f) v(xcol.bltp) v(xcol.blfp) v(xcol.bltn) v(xcol.blfn) v(a0) v(aio) v(dout) v(iowe)
.endc
.end
