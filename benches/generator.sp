vaxs generator testbench

* SUPPLIES
Vgen vddp 0 {vdd}
Vdrv vdrv 0 {vdd}

* INPUTS
* en rises at 20 ns with both codes at 0, and both codes then count up every
* 150 ns from 270 ns on. At 1320 ns en drops for 30 ns with both codes at 7,
* as in a reset.
Ven en_s 0 PWL(0 0 20n 0 20.15n {vdd} 1320n {vdd} 1320.15n 0 1350n 0 1350.15n {vdd})
Vc0 c0_s 0 PWL(0 0 270n 0 270.15n {vdd} 420n {vdd} 420.15n 0 570n 0 570.15n {vdd} 720n {vdd} 720.15n 0 870n 0 870.15n {vdd} 1020n {vdd} 1020.15n 0 1170n 0 1170.15n {vdd})
Vc1 c1_s 0 PWL(0 0 420n 0 420.15n {vdd} 720n {vdd} 720.15n 0 1020n 0 1020.15n {vdd})
Vc2 c2_s 0 PWL(0 0 720n 0 720.15n {vdd})
Ren en_s en 1k
Rr0 c0_s cr0 1k
Rr1 c1_s cr1 1k
Rr2 c2_s cr2 1k
Rw0 c0_s cw0 1k
Rw1 c1_s cw1 1k
Rw2 c2_s cw2 1k

XG en cr0 cr1 cr2 cw0 cw1 cw2 vr vw vddp 0 vaxs_generator

* LINE LOADS
* Three accesses at 50 MHz late in each code step. Every level drives the
* addressed line and the timing replica's line through a row driver's switch.
Vsel sel_s 0 PWL(0 {vdd} 210n {vdd} 210.15n 0 218n 0 218.15n {vdd} 230n {vdd} 230.15n 0 238n 0 238.15n {vdd} 250n {vdd} 250.15n 0 258n 0 258.15n {vdd} 360n {vdd} 360.15n 0 368n 0 368.15n {vdd} 380n {vdd} 380.15n 0 388n 0 388.15n {vdd} 400n {vdd} 400.15n 0 408n 0 408.15n {vdd} 510n {vdd} 510.15n 0 518n 0 518.15n {vdd} 530n {vdd} 530.15n 0 538n 0 538.15n {vdd} 550n {vdd} 550.15n 0 558n 0 558.15n {vdd} 660n {vdd} 660.15n 0 668n 0 668.15n {vdd} 680n {vdd} 680.15n 0 688n 0 688.15n {vdd} 700n {vdd} 700.15n 0 708n 0 708.15n {vdd} 810n {vdd} 810.15n 0 818n 0 818.15n {vdd} 830n {vdd} 830.15n 0 838n 0 838.15n {vdd} 850n {vdd} 850.15n 0 858n 0 858.15n {vdd} 960n {vdd} 960.15n 0 968n 0 968.15n {vdd} 980n {vdd} 980.15n 0 988n 0 988.15n {vdd} 1000n {vdd} 1000.15n 0 1008n 0 1008.15n {vdd} 1110n {vdd} 1110.15n 0 1118n 0 1118.15n {vdd} 1130n {vdd} 1130.15n 0 1138n 0 1138.15n {vdd} 1150n {vdd} 1150.15n 0 1158n 0 1158.15n {vdd} 1260n {vdd} 1260.15n 0 1268n 0 1268.15n {vdd} 1280n {vdd} 1280.15n 0 1288n 0 1288.15n {vdd} 1300n {vdd} 1300.15n 0 1308n 0 1308.15n {vdd})
Rsel sel_s sel 1k
XPRA lra sel vr vdrv sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ row driver switch
XNRA lra sel 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row driver pull-down
XCRA lra 0 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87 $ 30 fF line
XPRB lrb sel vr vdrv sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ row driver switch
XNRB lrb sel 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row driver pull-down
XCRB lrb 0 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87 $ 30 fF line
XPWA lwa sel vw vdrv sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ row driver switch
XNWA lwa sel 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row driver pull-down
XCWA lwa 0 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87 $ 30 fF line
XPWB lwb sel vw vdrv sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ row driver switch
XNWB lwb sel 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ row driver pull-down
XCWB lwb 0 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87 $ 30 fF line

* LOOP PROBES
* Two followers with the loop opened between x and the gate of M2, one
* without load and one with two lines switched on and their average current
* at 50 MHz, 1/(60 fF x 50 MHz) = 333 kOhm. Their supply stays at 0 through
* the transient, and g and bn are then set from the generator's own nodes.
Vpr pvdd 0 0
Vlg lg 0 0
Vhg hg 0 0
Vbn pbn 0 0
Vne pen_n 0 0
XFL lg lx ld lout pbn pvdd pen_n pvdd 0 vaxs_fvf
Vil ld lx dc 0 ac 1
Iil 0 ld dc 0 ac 0
XFH hg hx hd hout pbn pvdd pen_n pvdd 0 vaxs_fvf
Vih hd hx dc 0 ac 1
Iih 0 hd dc 0 ac 0
XPHA hla 0 hout pvdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ row driver switch
XCHA hla 0 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87 $ 30 fF line
XPHB hlb 0 hout pvdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ row driver switch
XCHB hlb 0 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87 $ 30 fF line
XRH hout 0 0 sky130_fd_pr__res_high_po w=0.35 l=341 $ average line current

.control
set num_threads=1
save vddp vr vw lra lwa sel en xg.gr xg.gw xg.bn vgen#branch lx ld hx hd vil#branch vih#branch
tran 20p 1500n 0 100p
meas tran supply find v(vddp) at=1n
let half = supply/2
let startup = 0
let step_settle = 0
let line_rise = 0

* LEVELS, STEPS AND LINES
foreach side 0 1
  if $side = 0
    set level = vr
    set line = lra
  else
    set level = vw
    set line = lwa
  end
  foreach k 0 1 2 3 4 5 6 7
    let tk = 120n + $k*150n
    let tfinal = tk + 88n
    meas tran final find v($level) at=tfinal
    if $k > 0
      let tstep = tk + 0.1n
      let err = abs(v($level) - final)
      let settle = -1
      meas tran settle when err=5m fall=last from=tstep to=tfinal
      if settle < 0
        let settle = tstep
      end
      let step_settle = max(step_settle, settle - tstep)
    end
    let taccess = tk + 130n
    meas tran tgate when v(sel)=half fall=1 from=taccess
    let tend = taccess + 7.9n
    meas tran line find v($line) at=tend
    let line90 = 0.9*line
    meas tran tline when v($line)=line90 rise=1 from=taccess
    let line_rise = max(line_rise, tline - tgate)
    echo "{$level}_code{$k}_v = $&line"
  end
end

* WAKE FROM SLEEP AND FROM RESET
foreach wake 20n 1350n
  let twake = $wake
  let tfinal = twake + 140n
  if twake < 100n
    let tfinal = 208n
  end
  meas tran ten when v(en)=half rise=1 from=twake
  foreach level vr vw
    meas tran final find v($level) at=tfinal
    let err = abs(v($level) - final)
    meas tran ready when err=5m fall=last from=ten to=tfinal
    let startup = max(startup, ready - ten)
  end
end

* IDLE CURRENT AT CODE 3
meas tran igen avg i(vgen) from=610n to=658n

* BIAS FOR THE LOOP PROBES
meas tran gr0 find v(xg.gr) at=208n
meas tran gr7 find v(xg.gr) at=1258n
meas tran gw0 find v(xg.gw) at=208n
meas tran gw6 find v(xg.gw) at=1108n
meas tran bias find v(xg.bn) at=658n
set gr0 = $&gr0
set gr7 = $&gr7
set gw0 = $&gw0
set gw6 = $&gw6
set supply = $&supply
set bias = $&bias
let startup_ns = startup*1e9
let step_ns = step_settle*1e9
let rise_ns = line_rise*1e9
let current_ua = -igen*1e6
set startup_ns = $&startup_ns
set step_ns = $&step_ns
set rise_ns = $&rise_ns
set current_ua = $&current_ua

* LOOP GAIN
alter vpr dc = $supply
alter vbn dc = $bias
set pm = 180
foreach point $gr0 $gr7 $gw0 $gw6
  alter vlg dc = $point
  alter vhg dc = $point
  alter vil acmag = 1
  alter vih acmag = 1
  alter iil acmag = 0
  alter iih acmag = 0
  ac dec 20 10k 10g
  let vlx = v(lx)
  let vld = v(ld)
  let vhx = v(hx)
  let vhd = v(hd)
  set injected = $curplot
  alter vil acmag = 0
  alter vih acmag = 0
  alter iil acmag = 1
  alter iih acmag = 1
  ac dec 20 10k 10g
  foreach load 0 1
    if $load = 0
      let tv = -{$injected}.vlx/{$injected}.vld
      let ti = i(vil)/(1 - i(vil))
    else
      let tv = -{$injected}.vhx/{$injected}.vhd
      let ti = i(vih)/(1 - i(vih))
    end
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let gain = db(loop)
    let phase = cph(loop)*180/pi
    let margin = -999
    meas ac margin find phase when gain=0 fall=1
    let here = 180 + margin
    let pm = min($pm, here)
    set pm = $&pm
    let dcgain = gain[0]
    echo "loop at g = $point, load $load: $&dcgain dB at dc, $&here deg"
  end
end

echo "phase_margin_deg = $pm"
echo "startup_ns = $startup_ns"
echo "code_step_ns = $step_ns"
echo "line_rise_ns = $rise_ns"
echo "generator_current_ua = $current_ua"
.endc
.end
