one-cell leakage, hold state, rails at the supplies
Xc axs bltp bltn blfp blfn vdd 0 portless_cell
Vd vdd 0 {vdd}
Vtp vdd bltp 0
Vfp vdd blfp 0
Vtn bltn 0 0
Vfn blfn 0 0
Va axs 0 0
.nodeset v(xc.t)={vdd} v(xc.f)=0
.control
set num_threads=1
op
let cell_leakage_na = (i(Vtp) + i(Vfp)) * 1e9
print v(xc.t) v(xc.f)
echo "cell_leakage_na = $&cell_leakage_na"
.endc
.end
