.subckt vaxs_tap t a b c g bn vddp vss

* SHIFT DEVICE
* The diode sits one Vsg below its tap at the shift current. It matches the
* follower's input device in current density and in its well on vddp, so the
* body effect cancels too. A trickle keeps it biased while it is not
* selected, so that its drain holds near its working level and does not dump
* charge onto g when it is switched in.
XS d d t vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the follower input
XK d bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 40 nA trickle

* DECODE
XDPA sn a vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDPB sn b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDPC sn c vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDNA sn a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
XDNB n1 b n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
XDNC n2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series

* SWITCH
* The switch turns on a few hundred picoseconds after its code arrives and
* turns off within one gate delay, so a code change never joins two taps.
XOP on sn vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, slow turn-on
XON on sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong, fast turn-off
XFP on_n on vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast turn-off
XFN on_n on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XTN d on g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the lower g values
XTP d on_n g vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the upper g values
.ends vaxs_tap

.subckt vaxs_select t0 t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 g bn en_n vddp vss

* CODE COMPLEMENTS
XI0P b0n b0 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four decoders
XI0N b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XI1P b1n b1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four decoders
XI1N b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XI2P b2n b2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four decoders
XI2N b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* TAPS
XP0 t0 b0n b1n b2n g bn vddp vss vaxs_tap
XP1 t1 b0 b1n b2n g bn vddp vss vaxs_tap
XP2 t2 b0n b1 b2n g bn vddp vss vaxs_tap
XP3 t3 b0 b1 b2n g bn vddp vss vaxs_tap
XP4 t4 b0n b1n b2 g bn vddp vss vaxs_tap
XP5 t5 b0 b1n b2 g bn vddp vss vaxs_tap
XP6 t6 b0n b1 b2 g bn vddp vss vaxs_tap
XP7 t7 b0 b1 b2 g bn vddp vss vaxs_tap

* SHIFT CURRENT AND SLEEP CLAMP
XMS g bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a third of the string current
XMC g en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ defined start after sleep
.ends vaxs_select

.subckt vaxs_fvf g x drive out bn en en_n vddp vss

* FOLLOWER
XM1 x g out vddp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short L for low Vsg, same density as the shift device
XM2 out drive vddp vddp sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small gate keeps the pole at x high
XMB x bn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four thirds of the string current
XC out vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* SLEEP
XMU x en vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds M2 off in sleep
XMC out en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level clamp in sleep and reset
.ends vaxs_fvf

.subckt vaxs_generator en cr0 cr1 cr2 cw0 cw1 cw2 vr vw vddp vss

* ENABLE
XIEP en_n en vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the clamps
XIEN en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* STRING
* Levels at the line, as a fraction of vddp at typical. The string ends on the
* bias diode, so its taps scale with vddp less that diode's Vgs.
XMT top en_n vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 0.5 mV drop at 3 uA
XR0 top w6 vss sky130_fd_pr__res_high_po w=0.35 l=4.04 $ write code 6, 0.979
XR1 w6 w5 vss sky130_fd_pr__res_high_po w=0.35 l=4.04 $ write code 5, 0.957
XR2 w5 w4 vss sky130_fd_pr__res_high_po w=0.35 l=6.71 $ write code 4, 0.936
XR3 w4 w3 vss sky130_fd_pr__res_high_po w=0.35 l=8.27 $ write code 3, 0.914
XR4 w3 r7 vss sky130_fd_pr__res_high_po w=0.35 l=5.35 $ read code 7, 0.900
XR5 r7 w2 vss sky130_fd_pr__res_high_po w=0.35 l=1.83 $ write code 2, 0.893
XR6 w2 w1 vss sky130_fd_pr__res_high_po w=0.35 l=9.61 $ write code 1 and read code 6, 0.871
XR7 w1 w0 vss sky130_fd_pr__res_high_po w=0.35 l=11.95 $ write code 0, 0.850
XR8 w0 r5 vss sky130_fd_pr__res_high_po w=0.35 l=0.84 $ read code 5, 0.843
XR9 r5 r4 vss sky130_fd_pr__res_high_po w=0.35 l=15.56 $ read code 4, 0.814
XR10 r4 r3 vss sky130_fd_pr__res_high_po w=0.35 l=17.33 $ read code 3, 0.786
XR11 r3 r2 vss sky130_fd_pr__res_high_po w=0.35 l=15.83 $ read code 2, 0.757
XR12 r2 r1 vss sky130_fd_pr__res_high_po w=0.35 l=17.07 $ read code 1, 0.729
XR13 r1 r0 vss sky130_fd_pr__res_high_po w=0.35 l=18.56 $ read code 0, 0.700
XR14 r0 s1 vss sky130_fd_pr__res_high_po w=0.35 l=62.25
XR15 s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=62.25
XR16 s2 s3 vss sky130_fd_pr__res_high_po w=0.35 l=62.25
XR17 s3 bn vss sky130_fd_pr__res_high_po w=0.35 l=62.25
XMN bn bn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bias diode for every sink
XMP bn en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirrors off in sleep

* SELECT AND FOLLOW
XSR r0 r1 r2 r3 r4 r5 w1 r7 cr0 cr1 cr2 gr bn en_n vddp vss vaxs_select
XSW w0 w1 w2 w3 w4 w5 w6 top cw0 cw1 cw2 gw bn en_n vddp vss vaxs_select
XFR gr xr xr vr bn en en_n vddp vss vaxs_fvf
XFW gw xw xw vw bn en en_n vddp vss vaxs_fvf

* TOP WRITE CODE
XBP1 bypass_n en vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand4 pull-up
XBP2 bypass_n cw0 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand4 pull-up
XBP3 bypass_n cw1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand4 pull-up
XBP4 bypass_n cw2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand4 pull-up
XBN1 bypass_n en nb1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four in series
XBN2 nb1 cw0 nb2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four in series
XBN3 nb2 cw1 nb3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four in series
XBN4 nb3 cw2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four in series
XBY vw bypass_n vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vw to vddp at code 7
.ends vaxs_generator
