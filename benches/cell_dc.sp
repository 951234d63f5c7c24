cell: read current and node split against the access-gate level
Xc axs bltp 0 vdd 0 vdd 0 portless_cell
Vd vdd 0 {vdd}
Va axs 0 0
Vm vdd bltp 0
.nodeset v(xc.t)={vdd} v(xc.f)=0
.control
set num_threads=1
set wr_singlescale
dc Va 0 2.0 0.02
let dvr = v(xc.t)-v(xc.f)
let ird = i(Vm)*1e6
wrdata dc.txt dvr ird v(xc.t) v(xc.f)
echo "cell_rows = 91"
.endc
.end
