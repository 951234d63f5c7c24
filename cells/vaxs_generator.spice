.subckt vaxs_tap t a b c s vddp vss

* DECODE
XDPA sn a vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDPB sn b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDPC sn c vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDNA sn a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
XDNB n1 b n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
XDNC n2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series

* SWITCH
* The switch turns on a few hundred picoseconds after its code arrives and
* turns off within one gate delay, so a code change never joins two taps. Its
* well sits on the tap, which keeps it conducting at a tap near 1 V at -40 C.
XOP on sn vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, slow turn-on
XON on sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong, fast turn-off
XFP on_n on vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast turn-off
XFN on_n on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSW s on_n t t sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only the injection mismatch
.ends vaxs_tap

.subckt vaxs_select t0 t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 g bn bp pulse pulse_n en_n mie_n vddp vss

* CODE COMPLEMENTS
XI0P b0n b0 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four decoders
XI0N b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XI1P b1n b1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four decoders
XI1N b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XI2P b2n b2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four decoders
XI2N b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* TAPS
XP0 t0 b0n b1n b2n s vddp vss vaxs_tap
XP1 t1 b0 b1n b2n s vddp vss vaxs_tap
XP2 t2 b0n b1 b2n s vddp vss vaxs_tap
XP3 t3 b0 b1 b2n s vddp vss vaxs_tap
XP4 t4 b0n b1n b2 s vddp vss vaxs_tap
XP5 t5 b0 b1n b2 s vddp vss vaxs_tap
XP6 t6 b0n b1 b2 s vddp vss vaxs_tap
XP7 t7 b0 b1 b2 s vddp vss vaxs_tap

* SHIFT
* One diode, a unit of the follower's input device, sits one Vsg below the
* selected tap. Its current is put back into the tap node by XMI, so the
* string carries no load and every tap stays at its resistor fraction. XMI
* is held off for the first nanoseconds of a wake, while its bias settles, so
* that it can only under-supply the tap and pull the level low, never high.
XS g g s s sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one follower input unit
XMS g bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, 1 uA
XMI s bp mis vddp sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, returns the 1 uA
XMIE mis mie_n vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 10 mV at 1 uA

* WAKE OFFSET
* During the wake pulse the diode carries three units against the follower's
* one, so the level is held 30 to 50 mV below its target and then rises to
* it, which the follower does quickly. It could only sink its bias current.
XWXN g pulse gx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, 2 uA
XWXP s pulse_n sx vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, 2 uA
XMSX0 gx bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
XMSX1 gx bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
XMIX0 sx bp vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
XMIX1 sx bp vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit

* SLEEP CLAMP
XMC g en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ defined start after sleep
.ends vaxs_select

.subckt vaxs_fvf_read g x drive out bn pulse pulse_n en en_n en_nd vddp vss

* FOLLOWER
* The input's well is on its source, so there is no body effect and the
* lowest read level regulates at 1.62 V and -40 C. x and drive are joined by
* the caller and split only for the loop-gain probe.
XM10 x g out out sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input unit, 1 uA each
XM11 x g out out sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input unit, 1 uA each
XM12 x g out out sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input unit, 1 uA each
XM2 out drive s2 vddp sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long enough that x stays below out at 0.6 vddp, ff
XH s2 en_n vddp vddp sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cuts M2 in sleep, under 5 mV drop
XMB0 x bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
XMB1 x bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
XMB2 x bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
XBL0 out bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bleed, raises idle gm and sink current
XC out vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, small enough to charge in the wake pulse

* WAKE BOOST
* A second output device shares M2's gate during the wake pulse only. Its
* resistor limits it at ff, and its gate is parked at vddp afterwards.
XM2B out xb rb vddp sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 300 uA at ss, -40 C
XRB rb hb vss sky130_fd_pr__res_high_po w=0.35 l=0.5 $ 1.5 kOhm, holds the boost down at ff
XHB hb pulse_n vddp vddp sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drops little at 300 uA, L for sleep leakage
XBX xb pulse drive vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps x light
XBY xb pulse_n drive vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps x light
XBU1 xbu pulse vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XBU2 xb en_n xbu vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XBD xb en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

XWBS out pulse bx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch for the wake bleed
XWBL bx bn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ six units, about 6 uA, sinks the boost overshoot

* SLEEP
* x is held at 0 in sleep so that the input's drain never forward-biases its
* well, and it is released a little after the header turns on, because the
* header's edge couples into x through M2.
XMC out en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level clamp in sleep and reset
XMX x en_nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends vaxs_fvf_read

.subckt vaxs_fvf_write g x drive out bn pulse pulse_n en en_n en_nd vddp vss

* FOLLOWER
XM10 x g out out sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input unit, 1 uA each
XM11 x g out out sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input unit, 1 uA each
XM12 x g out out sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input unit, 1 uA each
XM2 out drive s2 vddp sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion at the top code
XH s2 en_n vddp vddp sky130_fd_pr__pfet_01v8 w=32 l=0.25 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ under 2 mV drop, the top code has 30 mV
XMB0 x bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
XMB1 x bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
XMB2 x bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
XBL0 out bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bleed, sinks the wake overshoot
XC out vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3.5 pF, phase margin at ss with the lines on

* WAKE BOOST
XM2B out xb rb vddp sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 250 uA at ss, -40 C
XRB rb hb vss sky130_fd_pr__res_high_po w=0.35 l=0.5 $ 1.5 kOhm, holds the boost down at ff
XHB hb pulse_n vddp vddp sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drops little at 300 uA, L for sleep leakage
XBX xb pulse drive vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps x light
XBY xb pulse_n drive vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps x light
XBU1 xbu pulse vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XBU2 xb en_n xbu vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XBD xb en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* SLEEP
XMC out en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level clamp in sleep and reset
XMX x en_nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends vaxs_fvf_write

.subckt vaxs_generator en cr0 cr1 cr2 cw0 cw1 cw2 vr vw vddp vss

* ENABLE
XIEP en_n en vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the clamps and headers
XIEN en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD1P en_d en_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, a few hundred ps of delay
XD1N en_d en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, a few hundred ps of delay
XD2P en_nd en_d vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, a few hundred ps of delay
XD2N en_nd en_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, a few hundred ps of delay

* INJECTION ENABLE, about 3 ns after en
XECP eca en_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XECR eca ec vss sky130_fd_pr__res_high_po w=0.35 l=99.39 $ 100 kOhm
XECC ec vss sky130_fd_pr__cap_mim_m3_1 w=4.472 l=4.472 $ 40 fF
XECN ec en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast reset in sleep
XEIP mie_n ec vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XEIN mie_n ec vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* WAKE PULSE
* pulse is high from en rising until rc crosses the inverter, about 10 ns at
* typical. rc is reset within a nanosecond when en falls, so a short reset
* gives the next wake a full pulse.
XRCP rca en_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRCR rca rc vss sky130_fd_pr__res_high_po w=0.35 l=99.39 $ 100 kOhm
XRCC rc vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 100 fF
XRCN rc en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast reset in sleep
XRIP rcn rc vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRIN rcn rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPA1 pulse_n en vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand2 pull-up
XPA2 pulse_n rcn vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand2 pull-up
XPB1 pulse_n en pn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XPB2 pn1 rcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XPIP pulse pulse_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four switch gates
XPIN pulse pulse_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* BIAS
* bn carries 1 uA a unit. A capacitor from en lifts it above its final value
* at every corner when en rises, so that it settles from above, where the
* diode discharges it quickly and where every sink errs on the safe side.
XBT btop en_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ under 1 mV drop at 1 uA
XBR btop bn vss sky130_fd_pr__res_high_po w=0.35 l=1153.11 $ 1.15 MOhm, 1 uA at 1.8 V
XBK en bn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 100 fF, lifts bn above its final value at every corner
XMN bn bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, reference diode
XMP bn en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirrors off in sleep
XNP bp bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit
XPD bp bp vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet bias unit, diode
XPU bp en vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injection off in sleep

* STRING
* Tap fractions of vddp, from the top. The string ends at vss and carries
* no load, so each fraction is its resistor ratio: 600 kOhm in all, and 1%
* of vddp is 6.0 kOhm, 6.02 um of res_high_po 0.35 wide (each segment also
* has a 0.72 kOhm head, already taken off the lengths below).
XMT top en_n vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 1 mV drop at 3 uA, L for sleep leakage
XR0 top w6 vss sky130_fd_pr__res_high_po w=0.35 l=11.68 $ write code 6, 0.979
XR1 w6 w5 vss sky130_fd_pr__res_high_po w=0.35 l=12.28 $ write code 5, 0.957
XR2 w5 w4 vss sky130_fd_pr__res_high_po w=0.35 l=11.68 $ write code 4, 0.936
XR3 w4 w3 vss sky130_fd_pr__res_high_po w=0.35 l=12.28 $ write code 3, 0.914
XR4 w3 r7 vss sky130_fd_pr__res_high_po w=0.35 l=7.46 $ read code 7, 0.900
XR5 r7 w2 vss sky130_fd_pr__res_high_po w=0.35 l=3.25 $ write code 2, 0.893
XR6 w2 w1 vss sky130_fd_pr__res_high_po w=0.35 l=12.28 $ write code 1 and read code 6, 0.871
XR7 w1 w0 vss sky130_fd_pr__res_high_po w=0.35 l=11.68 $ write code 0, 0.850
XR8 w0 r5 vss sky130_fd_pr__res_high_po w=0.35 l=3.25 $ read code 5, 0.843
XR9 r5 r4 vss sky130_fd_pr__res_high_po w=0.35 l=16.49 $ read code 4, 0.814
XR10 r4 r3 vss sky130_fd_pr__res_high_po w=0.35 l=15.89 $ read code 3, 0.786
XR11 r3 r2 vss sky130_fd_pr__res_high_po w=0.35 l=16.49 $ read code 2, 0.757
XR12 r2 r1 vss sky130_fd_pr__res_high_po w=0.35 l=15.89 $ read code 1, 0.729
XR13 r1 r0 vss sky130_fd_pr__res_high_po w=0.35 l=16.49 $ read code 0, 0.700
XR14 r0 s1 vss sky130_fd_pr__res_high_po w=0.35 l=104.41 $ a quarter of the 0.700 below code 0
XR15 s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=104.41 $ a quarter of the 0.700 below code 0
XR16 s2 s3 vss sky130_fd_pr__res_high_po w=0.35 l=104.41 $ a quarter of the 0.700 below code 0
XR17 s3 vss vss sky130_fd_pr__res_high_po w=0.35 l=104.41 $ a quarter of the 0.700 below code 0

* SELECT AND FOLLOW
XSR r0 r1 r2 r3 r4 r5 w1 r7 cr0 cr1 cr2 gr bn bp pulse pulse_n en_n mie_n vddp vss vaxs_select
XSW w0 w1 w2 w3 w4 w5 w6 top cw0 cw1 cw2 gw bn bp pulse pulse_n en_n mie_n vddp vss vaxs_select
XFR gr xr xr vr bn pulse pulse_n en en_n en_nd vddp vss vaxs_fvf_read
XFW gw xw xw vw bn pulse pulse_n en en_n en_nd vddp vss vaxs_fvf_write

* TOP WRITE CODE
XBP1 bypass_n en vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand4 pull-up
XBP2 bypass_n cw0 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand4 pull-up
XBP3 bypass_n cw1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand4 pull-up
XBP4 bypass_n cw2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand4 pull-up
XBN1 bypass_n en nb1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four in series
XBN2 nb1 cw0 nb2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four in series
XBN3 nb2 cw1 nb3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four in series
XBN4 nb3 cw2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four in series
XBY vw bypass_n vddp vddp sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vw to vddp at code 7, L for sleep leakage
.ends vaxs_generator
