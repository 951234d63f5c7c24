hold: static noise margin of the unselected cells while the column copies at its highest keeping read code

* SUPPLIES
Vvdda vdda 0 {vdd}
Vvddp vddp 0 {vdd}

* LEVELS
* The write code is the top one. The read code is stepped down from 7 in the
* control block until the source keeps its data, which is at or above the
* highest code that the search can settle at.
Ven en_s 0 {vdd}
Ren en_s en 1k
Vcr0 cr0_s 0 {vdd}
Vcr1 cr1_s 0 {vdd}
Vcr2 cr2_s 0 {vdd}
Rcr0 cr0_s cr0 1k
Rcr1 cr1_s cr1 1k
Rcr2 cr2_s cr2 1k
Xgen en cr0 cr1 cr2 en en en vr vw vddp 0 vaxs_generator

* LINES
* In DC a row driver's switch drops nothing, so each line is joined to its
* level by a resistor that the control block opens or closes.
Vidle idle 0 0
Rsource_read vr axs0 1
Rsource_write vw axs0 1e12
Rio_read vw io_axs 1
Rio_write vr io_axs 1e12

* IOCELL LOAD, held through a write's copy; writes 0 over row 0's 1
Vwe we_s 0 0
Rwe we_s io_we 1k
Vdin din_s 0 0
Rdin din_s din 1k

* COLUMN
Xcol axs0 idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle io_axs
+ io_we low low din dout vdda vddp 0 sram_column
Vlow low 0 0
Xload dout 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

* CHECKERBOARD, row 0 holding 1
* Set with .ic, which each transient below applies at its start only. Nodesets
* would be enforced again at every later operating point, at about four times the CPU.
.ic v(xcol.xcell0.t)={vdd} v(xcol.xcell0.f)=0
.ic v(xcol.xcell1.t)=0 v(xcol.xcell1.f)={vdd}
.ic v(xcol.xcell2.t)={vdd} v(xcol.xcell2.f)=0
.ic v(xcol.xcell3.t)=0 v(xcol.xcell3.f)={vdd}
.ic v(xcol.xcell4.t)={vdd} v(xcol.xcell4.f)=0
.ic v(xcol.xcell5.t)=0 v(xcol.xcell5.f)={vdd}
.ic v(xcol.xcell6.t)={vdd} v(xcol.xcell6.f)=0
.ic v(xcol.xcell7.t)=0 v(xcol.xcell7.f)={vdd}
.ic v(xcol.xcell8.t)={vdd} v(xcol.xcell8.f)=0
.ic v(xcol.xcell9.t)=0 v(xcol.xcell9.f)={vdd}
.ic v(xcol.xcell10.t)={vdd} v(xcol.xcell10.f)=0
.ic v(xcol.xcell11.t)=0 v(xcol.xcell11.f)={vdd}
.ic v(xcol.xcell12.t)={vdd} v(xcol.xcell12.f)=0
.ic v(xcol.xcell13.t)=0 v(xcol.xcell13.f)={vdd}
.ic v(xcol.xcell14.t)={vdd} v(xcol.xcell14.f)=0
.ic v(xcol.xcell15.t)=0 v(xcol.xcell15.f)={vdd}
.ic v(xcol.xio.t)={vdd} v(xcol.xio.f)=0

* RAIL HOLDS
* Open (1 Tohm) for the copy's operating point, then closed at the rail values
* it found, so the sweeps below see the copy's rails and cannot move them.
Vhbltp hbltp 0 0
Vhbltn hbltn 0 0
Vhblfp hblfp 0 0
Vhblfn hblfn 0 0
Rhbltp hbltp xcol.bltp 1e12
Rhbltn hbltn xcol.bltn 1e12
Rhblfp hblfp xcol.blfp 1e12
Rhblfn hblfn xcol.blfn 1e12

* NODE FORCING
* One source reaches the T or F node of every unselected cell through 1 ohm
* once its resistors are closed. With the rails held the cells do not
* interact, so all fifteen curves of one inverter come from one sweep.
* The sweep is a 4 us ramp rather than a dc analysis. Under the kit's HSPICE
* compatibility mode ngspice solves every dc point from scratch, with gmin
* stepping at -40 C, which costs about ten times the budget. At tt the margin
* from this ramp is within 0.5 mV of a 10 mV dc sweep and of a 16 us ramp.
.param settle=20n ramp=4u
Vforce force 0 PWL(0 0 {settle} 0 {settle + ramp} {vdd})
Rft1 force xcol.xcell1.t 1e12
Rft2 force xcol.xcell2.t 1e12
Rft3 force xcol.xcell3.t 1e12
Rft4 force xcol.xcell4.t 1e12
Rft5 force xcol.xcell5.t 1e12
Rft6 force xcol.xcell6.t 1e12
Rft7 force xcol.xcell7.t 1e12
Rft8 force xcol.xcell8.t 1e12
Rft9 force xcol.xcell9.t 1e12
Rft10 force xcol.xcell10.t 1e12
Rft11 force xcol.xcell11.t 1e12
Rft12 force xcol.xcell12.t 1e12
Rft13 force xcol.xcell13.t 1e12
Rft14 force xcol.xcell14.t 1e12
Rft15 force xcol.xcell15.t 1e12
Rff1 force xcol.xcell1.f 1e12
Rff2 force xcol.xcell2.f 1e12
Rff3 force xcol.xcell3.f 1e12
Rff4 force xcol.xcell4.f 1e12
Rff5 force xcol.xcell5.f 1e12
Rff6 force xcol.xcell6.f 1e12
Rff7 force xcol.xcell7.f 1e12
Rff8 force xcol.xcell8.f 1e12
Rff9 force xcol.xcell9.f 1e12
Rff10 force xcol.xcell10.f 1e12
Rff11 force xcol.xcell11.f 1e12
Rff12 force xcol.xcell12.f 1e12
Rff13 force xcol.xcell13.f 1e12
Rff14 force xcol.xcell14.f 1e12
Rff15 force xcol.xcell15.f 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set copy_names = ( vdda vr vw axs0 io_axs idle xcol.bltp xcol.bltn xcol.blfp xcol.blfn xcol.xio.t xcol.xio.f
+ xcol.xcell0.t xcol.xcell0.f xcol.xcell1.t xcol.xcell1.f xcol.xcell2.t xcol.xcell2.f xcol.xcell3.t
+ xcol.xcell3.f xcol.xcell4.t xcol.xcell4.f xcol.xcell5.t xcol.xcell5.f xcol.xcell6.t xcol.xcell6.f
+ xcol.xcell7.t xcol.xcell7.f xcol.xcell8.t xcol.xcell8.f xcol.xcell9.t xcol.xcell9.f xcol.xcell10.t
+ xcol.xcell10.f xcol.xcell11.t xcol.xcell11.f xcol.xcell12.t xcol.xcell12.f xcol.xcell13.t xcol.xcell13.f
+ xcol.xcell14.t xcol.xcell14.f xcol.xcell15.t xcol.xcell15.f )
set sweep_names = ( force xcol.bltp xcol.bltn xcol.blfp xcol.blfn xcol.xcell1.t xcol.xcell1.f xcol.xcell2.t
+ xcol.xcell2.f xcol.xcell3.t xcol.xcell3.f xcol.xcell4.t xcol.xcell4.f xcol.xcell5.t xcol.xcell5.f
+ xcol.xcell6.t xcol.xcell6.f xcol.xcell7.t xcol.xcell7.f xcol.xcell8.t xcol.xcell8.f xcol.xcell9.t
+ xcol.xcell9.f xcol.xcell10.t xcol.xcell10.f xcol.xcell11.t xcol.xcell11.f xcol.xcell12.t xcol.xcell12.f
+ xcol.xcell13.t xcol.xcell13.f xcol.xcell14.t xcol.xcell14.f xcol.xcell15.t xcol.xcell15.f )
save $copy_names force

* READ CODE
* Highest code at which the source clearly keeps its data (t - f above 0.7 of
* the supply) through the copy, whose plot is then kept for the read state. Plain
* variables carry the results, because each transient starts a new plot.
op
let supply_now = v(vdda)
set supply = $&supply_now
set kept = 0
set code = 0
foreach step 7 6 5 4 3 2 1 0
  if $kept eq 0
    let bit0 = ($step - 2 * floor($step / 2)) * $supply
    let bit1 = (floor($step / 2) - 2 * floor($step / 4)) * $supply
    let bit2 = floor($step / 4) * $supply
    alter vcr0 dc = $&bit0
    alter vcr1 dc = $&bit1
    alter vcr2 dc = $&bit2
    tran 1n 100n
    let last = length(time) - 1
    let split = v(xcol.xcell0.t)[last] - v(xcol.xcell0.f)[last]
    let clear = 0.7 * $supply
    if split gt clear
      set kept = 1
      set code = $step
    end
  end
end
echo "read_code = $code"

* READ COPY
* A collapsed source or destination drifts for tens of ns at ss and 85 C, so each copy runs 100 ns.
wrdata hold_read_copy.txt $copy_names
let last = length(time) - 1
let rail_tp = v(xcol.bltp)[last]
let rail_tn = v(xcol.bltn)[last]
let rail_fp = v(xcol.blfp)[last]
let rail_fn = v(xcol.blfn)[last]
alter vhbltp dc = $&rail_tp
alter vhbltn dc = $&rail_tn
alter vhblfp dc = $&rail_fp
alter vhblfn dc = $&rail_fn
foreach rail bltp bltn blfp blfn
  alter rh$rail = 1m
end
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter rft$row = 1
end
tran 20n 4.02u
wrdata hold_read_force_t.txt $sweep_names
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter rft$row = 1e12
  alter rff$row = 1
end
tran 20n 4.02u
wrdata hold_read_force_f.txt $sweep_names
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter rff$row = 1e12
end
foreach rail bltp bltn blfp blfn
  alter rh$rail = 1e12
end

* WRITE STATE
alter rsource_read = 1e12
alter rsource_write = 1
alter rio_read = 1e12
alter rio_write = 1
alter vwe dc = $supply

* WRITE COPY
* A collapsed source or destination drifts for tens of ns at ss and 85 C, so the copy runs 100 ns.
tran 1n 100n
wrdata hold_write_copy.txt $copy_names
let last = length(time) - 1
let rail_tp = v(xcol.bltp)[last]
let rail_tn = v(xcol.bltn)[last]
let rail_fp = v(xcol.blfp)[last]
let rail_fn = v(xcol.blfn)[last]
alter vhbltp dc = $&rail_tp
alter vhbltn dc = $&rail_tn
alter vhblfp dc = $&rail_fp
alter vhblfn dc = $&rail_fn
foreach rail bltp bltn blfp blfn
  alter rh$rail = 1m
end
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter rft$row = 1
end
tran 20n 4.02u
wrdata hold_write_force_t.txt $sweep_names
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter rft$row = 1e12
  alter rff$row = 1
end
tran 20n 4.02u
wrdata hold_write_force_f.txt $sweep_names
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter rff$row = 1e12
end
foreach rail bltp bltn blfp blfn
  alter rh$rail = 1e12
end

.endc
.end
