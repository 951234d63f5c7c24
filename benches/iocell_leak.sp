one-IOcell leakage, holding f high, rails at the supplies
Xio axs we d db qen dout bltp bltn blfp blfn vdd vddp 0 iocell
Vd vdd 0 {vdd}
Vp vddp 0 {vdd}
Vtp vdd bltp 0
Vfp vdd blfp 0
Vtn bltn 0 0
Vfn blfn 0 0
Va axs 0 0
Vwe we 0 0
Vdd d 0 0
Vdb db 0 0
Vqe qen 0 0
.nodeset v(xio.t)=0 v(xio.f)={vdd}
.control
set num_threads=1
op
let iocell_leakage_na = (i(Vtp) + i(Vfp)) * 1e9
print v(xio.t) v(xio.f)
echo "iocell_leakage_na = $&iocell_leakage_na"
.endc
.end
