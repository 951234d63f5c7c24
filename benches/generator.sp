vaxs generator testbench

* SUPPLY
Vgen vddp 0 {vdd}

* INPUTS
* en rises at 20 ns with the top buffered codes, read 7 and write 6. A reset
* from 160 ns to 190 ns returns the read code to 0, as the search does, and
* keeps write code 6. A second reset, from 270 ns to 300 ns, sets both codes
* to 0. From 440 ns both codes step up by one every 80 ns, and two accesses
* follow each step after 40 quiet nanoseconds.
Ven en_s 0 PWL(0 0 20n 0 20.15n {vdd} 160n {vdd} 160.15n 0 190n 0 190.15n {vdd} 270n {vdd} 270.15n 0 300n 0 300.15n {vdd})
Vr0 cr0_s 0 PWL(0 {vdd} 165n {vdd} 165.15n 0 440n 0 440.15n {vdd} 520n {vdd} 520.15n 0 600n 0 600.15n {vdd} 680n {vdd} 680.15n 0 760n 0 760.15n {vdd} 840n {vdd} 840.15n 0 920n 0 920.15n {vdd})
Vr1 cr1_s 0 PWL(0 {vdd} 165n {vdd} 165.15n 0 520n 0 520.15n {vdd} 680n {vdd} 680.15n 0 840n 0 840.15n {vdd})
Vr2 cr2_s 0 PWL(0 {vdd} 165n {vdd} 165.15n 0 680n 0 680.15n {vdd})
Vw0 cw0_s 0 PWL(0 0 440n 0 440.15n {vdd} 520n {vdd} 520.15n 0 600n 0 600.15n {vdd} 680n {vdd} 680.15n 0 760n 0 760.15n {vdd} 840n {vdd} 840.15n 0 920n 0 920.15n {vdd})
Vw1 cw1_s 0 PWL(0 {vdd} 275n {vdd} 275.15n 0 520n 0 520.15n {vdd} 680n {vdd} 680.15n 0 840n 0 840.15n {vdd})
Vw2 cw2_s 0 PWL(0 {vdd} 275n {vdd} 275.15n 0 680n 0 680.15n {vdd})
Ren en_s en 1k
Rr0 cr0_s cr0 1k
Rr1 cr1_s cr1 1k
Rr2 cr2_s cr2 1k
Rw0 cw0_s cw0 1k
Rw1 cw1_s cw1 1k
Rw2 cw2_s cw2 1k

XG en cr0 cr1 cr2 cw0 cw1 cw2 vr vw vddp 0 vaxs_generator

* LINE LOADS
* Each access switches, on each level, one line of 17 access gates with its
* wire (17 x 4.5 um at 0.22 fF/um) and the timing replica's quarter line,
* as in the macro. The other 15 drivers hang on both levels. rp and wp come
* from a buffer of about 200 Ohm.
Vrp rp_s 0 PWL(0 0 100.5n 0 100.65n {vdd} 106.5n {vdd} 106.65n 0 120.5n 0 120.65n {vdd} 126.5n {vdd} 126.65n 0 140.5n 0 140.65n {vdd} 146.5n {vdd} 146.65n 0 380.5n 0 380.65n {vdd} 386.5n {vdd} 386.65n 0 400.5n 0 400.65n {vdd} 406.5n {vdd} 406.65n 0 420.5n 0 420.65n {vdd} 426.5n {vdd} 426.65n 0 480.5n 0 480.65n {vdd} 486.5n {vdd} 486.65n 0 500.5n 0 500.65n {vdd} 506.5n {vdd} 506.65n 0 560.5n 0 560.65n {vdd} 566.5n {vdd} 566.65n 0 580.5n 0 580.65n {vdd} 586.5n {vdd} 586.65n 0 640.5n 0 640.65n {vdd} 646.5n {vdd} 646.65n 0 660.5n 0 660.65n {vdd} 666.5n {vdd} 666.65n 0 720.5n 0 720.65n {vdd} 726.5n {vdd} 726.65n 0 740.5n 0 740.65n {vdd} 746.5n {vdd} 746.65n 0 800.5n 0 800.65n {vdd} 806.5n {vdd} 806.65n 0 820.5n 0 820.65n {vdd} 826.5n {vdd} 826.65n 0 880.5n 0 880.65n {vdd} 886.5n {vdd} 886.65n 0 900.5n 0 900.65n {vdd} 906.5n {vdd} 906.65n 0 960.5n 0 960.65n {vdd} 966.5n {vdd} 966.65n 0 980.5n 0 980.65n {vdd} 986.5n {vdd} 986.65n 0)
Vwp wp_s 0 PWL(0 0 101.5n 0 101.65n {vdd} 105.5n {vdd} 105.65n 0 121.5n 0 121.65n {vdd} 125.5n {vdd} 125.65n 0 141.5n 0 141.65n {vdd} 145.5n {vdd} 145.65n 0 381.5n 0 381.65n {vdd} 385.5n {vdd} 385.65n 0 401.5n 0 401.65n {vdd} 405.5n {vdd} 405.65n 0 421.5n 0 421.65n {vdd} 425.5n {vdd} 425.65n 0 481.5n 0 481.65n {vdd} 485.5n {vdd} 485.65n 0 501.5n 0 501.65n {vdd} 505.5n {vdd} 505.65n 0 561.5n 0 561.65n {vdd} 565.5n {vdd} 565.65n 0 581.5n 0 581.65n {vdd} 585.5n {vdd} 585.65n 0 641.5n 0 641.65n {vdd} 645.5n {vdd} 645.65n 0 661.5n 0 661.65n {vdd} 665.5n {vdd} 665.65n 0 721.5n 0 721.65n {vdd} 725.5n {vdd} 725.65n 0 741.5n 0 741.65n {vdd} 745.5n {vdd} 745.65n 0 801.5n 0 801.65n {vdd} 805.5n {vdd} 805.65n 0 821.5n 0 821.65n {vdd} 825.5n {vdd} 825.65n 0 881.5n 0 881.65n {vdd} 885.5n {vdd} 885.65n 0 901.5n 0 901.65n {vdd} 905.5n {vdd} 905.65n 0 961.5n 0 961.65n {vdd} 965.5n {vdd} 965.65n 0 981.5n 0 981.65n {vdd} 985.5n {vdd} 985.65n 0)
Rrp rp_s rp 200
Rwp wp_s wp 200
Vmr vr vrb 0
Vmw vw vwb 0
Xrow rp vddp 0 vrb vwb lrow vddp 0 row_driver
Xio wp 0 vddp vrb vwb lio vddp 0 row_driver
Xrs rp vddp 0 vrb vwb lrs vddp 0 row_driver scale=0.25
Xrd wp 0 vddp vrb vwb lrd vddp 0 row_driver scale=0.25
Xidle0 0 vddp 0 vrb vwb lidle0 vddp 0 row_driver
Xidle1 0 vddp 0 vrb vwb lidle1 vddp 0 row_driver
Xidle2 0 vddp 0 vrb vwb lidle2 vddp 0 row_driver
Xidle3 0 vddp 0 vrb vwb lidle3 vddp 0 row_driver
Xidle4 0 vddp 0 vrb vwb lidle4 vddp 0 row_driver
Xidle5 0 vddp 0 vrb vwb lidle5 vddp 0 row_driver
Xidle6 0 vddp 0 vrb vwb lidle6 vddp 0 row_driver
Xidle7 0 vddp 0 vrb vwb lidle7 vddp 0 row_driver
Xidle8 0 vddp 0 vrb vwb lidle8 vddp 0 row_driver
Xidle9 0 vddp 0 vrb vwb lidle9 vddp 0 row_driver
Xidle10 0 vddp 0 vrb vwb lidle10 vddp 0 row_driver
Xidle11 0 vddp 0 vrb vwb lidle11 vddp 0 row_driver
Xidle12 0 vddp 0 vrb vwb lidle12 vddp 0 row_driver
Xidle13 0 vddp 0 vrb vwb lidle13 vddp 0 row_driver
Xidle14 0 vddp 0 vrb vwb lidle14 vddp 0 row_driver
XArow0 0 lrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArow1 0 lrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArow2 0 lrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArow3 0 lrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArow4 0 lrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArow5 0 lrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArow6 0 lrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArow7 0 lrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArow8 0 lrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArow9 0 lrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArow10 0 lrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArow11 0 lrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArow12 0 lrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArow13 0 lrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArow14 0 lrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArow15 0 lrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArow16 0 lrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XWrow lrow 0 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
XAio0 0 lio 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XAio1 0 lio 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XAio2 0 lio 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XAio3 0 lio 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XAio4 0 lio 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XAio5 0 lio 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XAio6 0 lio 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XAio7 0 lio 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XAio8 0 lio 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XAio9 0 lio 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XAio10 0 lio 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XAio11 0 lio 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XAio12 0 lio 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XAio13 0 lio 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XAio14 0 lio 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XAio15 0 lio 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XAio16 0 lio 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XWio lio 0 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
XArs0 0 lrs 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArs1 0 lrs 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArs2 0 lrs 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XWrs lrs 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XArd0 0 lrd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArd1 0 lrd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XArd2 0 lrd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XWrd lrd 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

* LOOP PROBES
* A copy of each follower with the loop cut between x and the gate of M2,
* driven from g and bn as measured in the transient, with Middlebrook's
* voltage and current injections. The copies share a set of drivers and
* lines like the macro's. Heavy load turns on each level's two lines and
* draws their average current at 50 MHz through rprl and rpwl. pdd stays at
* 0 through the transient.
Vpdd pdd 0 0
Vpbn pbn 0 0
Vpsel psel 0 0
Vprg prg 0 0
Vpwg pwg 0 0
XPR prg prx prd pro pbn 0 pdd pdd 0 0 pdd 0 vaxs_fvf_read
Vir prd prx dc 0 ac 1
Iir 0 prd dc 0 ac 0
Rprl pro 0 1e12
XPW pwg pwx pwd pwo pbn 0 pdd pdd 0 0 pdd 0 vaxs_fvf_write
Viw pwd pwx dc 0 ac 1
Iiw 0 pwd dc 0 ac 0
Rpwl pwo 0 1e12
Xpa psel pdd 0 pro pwo pa pdd 0 row_driver
Xpb psel 0 pdd pro pwo pb pdd 0 row_driver
Xpc psel pdd 0 pro pwo pc pdd 0 row_driver scale=0.25
Xpd psel 0 pdd pro pwo pd pdd 0 row_driver scale=0.25
Xpi0 0 pdd 0 pro pwo pi0 pdd 0 row_driver
Xpi1 0 pdd 0 pro pwo pi1 pdd 0 row_driver
Xpi2 0 pdd 0 pro pwo pi2 pdd 0 row_driver
Xpi3 0 pdd 0 pro pwo pi3 pdd 0 row_driver
Xpi4 0 pdd 0 pro pwo pi4 pdd 0 row_driver
Xpi5 0 pdd 0 pro pwo pi5 pdd 0 row_driver
Xpi6 0 pdd 0 pro pwo pi6 pdd 0 row_driver
Xpi7 0 pdd 0 pro pwo pi7 pdd 0 row_driver
Xpi8 0 pdd 0 pro pwo pi8 pdd 0 row_driver
Xpi9 0 pdd 0 pro pwo pi9 pdd 0 row_driver
Xpi10 0 pdd 0 pro pwo pi10 pdd 0 row_driver
Xpi11 0 pdd 0 pro pwo pi11 pdd 0 row_driver
Xpi12 0 pdd 0 pro pwo pi12 pdd 0 row_driver
Xpi13 0 pdd 0 pro pwo pi13 pdd 0 row_driver
Xpi14 0 pdd 0 pro pwo pi14 pdd 0 row_driver
XApa0 0 pa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApa1 0 pa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApa2 0 pa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApa3 0 pa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApa4 0 pa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApa5 0 pa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApa6 0 pa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApa7 0 pa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApa8 0 pa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApa9 0 pa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApa10 0 pa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApa11 0 pa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApa12 0 pa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApa13 0 pa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApa14 0 pa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApa15 0 pa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApa16 0 pa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XWpa pa 0 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
XApb0 0 pb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApb1 0 pb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApb2 0 pb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApb3 0 pb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApb4 0 pb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApb5 0 pb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApb6 0 pb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApb7 0 pb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApb8 0 pb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApb9 0 pb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApb10 0 pb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApb11 0 pb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApb12 0 pb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApb13 0 pb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApb14 0 pb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApb15 0 pb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApb16 0 pb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XWpb pb 0 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
XApc0 0 pc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApc1 0 pc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApc2 0 pc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XWpc pc 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XApd0 0 pd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApd1 0 pd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XApd2 0 pd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0 as=0 pd=0 ps=0
XWpd pd 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

.control
set num_threads=1
save vddp vr vw lrow lio rp wp en xg.gr xg.gw xg.bn vgen#branch vmr#branch vmw#branch prx prd pwx pwd vir#branch viw#branch
tran 20p 1000n 0 100p
set tplot = $curplot
meas tran supply find v(vddp) at=1n
let half = supply/2

* WAKE
* From sleep at 20 ns (read 7, write 6) and from the resets released at
* 190 ns (read 0, write 6) and 300 ns (read 0, write 0).
let startup = 0
foreach wake 20 190 300
  let twake = $wake*1e-9
  let tfinal = twake + 78e-9
  meas tran ten when v(en)=half rise=1 from=twake
  foreach level vr vw
    meas tran final find v($level) at=tfinal
    let err = abs(v($level) - final)
    meas tran ready when err=5m fall=last from=ten to=tfinal
    let wake_ns = (ready - ten)*1e9
    echo "wake at $wake ns, $level: $&wake_ns ns"
    let startup = max(startup, ready - ten)
  end
end

* CODE STEPS
let step_read = 0
let step_write = 0
foreach k 1 2 3 4 5 6 7
  let tstep = (440 + ($k - 1)*80)*1e-9
  let tfinal = tstep + 38e-9
  foreach side 0 1
    if $side eq 0
      set level = vr
    else
      set level = vw
    end
    meas tran final find v($level) at=tfinal
    let err = abs(v($level) - final)
    meas tran settle when err=5m fall=last from=tstep to=tfinal
    let settle_ns = (settle - tstep)*1e9
    if $side eq 0
      let step_read = max(step_read, settle_ns)
    else
      let step_write = max(step_write, settle_ns)
    end
    echo "step to code $k, $level: $&settle_ns ns"
  end
end

* LEVELS AT THE LINES
* Each code's level is the line's value at the end of its second access,
* and the rise is from the pulse's midpoint to 90% of that value.
let rise = 0
foreach k 0 1 2 3 4 5 6 7
  let tacc = (440 + ($k - 1)*80 + 60)*1e-9
  if $k eq 0
    let tacc = 420e-9
  end
  meas tran trp when v(rp)=half rise=1 from=tacc
  meas tran twp when v(wp)=half rise=1 from=tacc
  let tendr = tacc + 6.4e-9
  let tendw = tacc + 5.4e-9
  meas tran liner find v(lrow) at=tendr
  meas tran linew find v(lio) at=tendw
  let r90 = 0.9*liner
  let w90 = 0.9*linew
  meas tran tr90 when v(lrow)=r90 rise=1 from=trp
  meas tran tw90 when v(lio)=w90 rise=1 from=twp
  let riser = (tr90 - trp)*1e9
  let risew = (tw90 - twp)*1e9
  let rise = max(rise, riser)
  let rise = max(rise, risew)
  echo "vr_code{$k}_v = $&liner"
  echo "vw_code{$k}_v = $&linew"
  echo "line rise at code $k: read $&riser ns, write $&risew ns"
end

* CURRENTS
meas tran igen avg i(vgen) from=615n to=638n
meas tran isleep avg i(vgen) from=2n to=18n
meas tran qr integ i(vmr) from=660n to=680n
meas tran qw integ i(vmw) from=660n to=680n
meas tran lr3 find v(vr) at=658n
meas tran lw3 find v(vw) at=658n
let rheavy_r = lr3*20e-9/qr
let rheavy_w = lw3*20e-9/qw
let iline_r = qr/20e-9*1e6
let iline_w = qw/20e-9*1e6
echo "average line current at 50 MHz, code 3: read $&iline_r uA, write $&iline_w uA"

* PROBE OPERATING POINTS
meas tran bias find v(xg.bn) at=378n
let grs = vector(8)
let gws = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let tq = (440 + ($k - 1)*80 + 38)*1e-9
  if $k eq 0
    let tq = 378e-9
  end
  meas tran gq find v(xg.gr) at=tq
  let grs[$k] = gq
  meas tran gq find v(xg.gw) at=tq
  let gws[$k] = gq
end

* FIGURES OF THE TRANSIENT
let startup_ns = startup*1e9
let current_ua = -igen*1e6
let sleep_na = -isleep*1e9
set startup_ns = $&startup_ns
set step_read = $&step_read
set step_write = $&step_write
set rise = $&rise
set current_ua = $&current_ua
set sleep_na = $&sleep_na
set sup = $&supply
set bias = $&bias
set rhr = $&rheavy_r
set rhw = $&rheavy_w

* LOOP GAIN
* Both probes run together. Write code 7 is the bypass and is not probed.
alter vpdd dc = $sup
alter vpbn dc = $bias
set pm = 180
set dcmin = 1000
foreach k 0 1 2 3 4 5 6 7
  let gqr = {$tplot}.grs[$k]
  let gqw = {$tplot}.gws[$k]
  alter vprg dc = $&gqr
  alter vpwg dc = $&gqw
  foreach load 0 1
    if $load eq 0
      alter vpsel dc = 0
      alter rprl = 1e12
      alter rpwl = 1e12
    else
      alter vpsel dc = $sup
      alter rprl = $rhr
      alter rpwl = $rhw
    end
    alter vir acmag = 1
    alter viw acmag = 1
    alter iir acmag = 0
    alter iiw acmag = 0
    ac dec 20 10k 10g
    let vrx = v(prx)
    let vrd = v(prd)
    let vwx = v(pwx)
    let vwd = v(pwd)
    set vplot = $curplot
    alter vir acmag = 0
    alter viw acmag = 0
    alter iir acmag = 1
    alter iiw acmag = 1
    ac dec 20 10k 10g
    foreach side 0 1
      if $side eq 0
        let tv = -{$vplot}.vrx/{$vplot}.vrd
        let ti = i(vir)/(1 - i(vir))
      else
        let tv = -{$vplot}.vwx/{$vplot}.vwd
        let ti = i(viw)/(1 - i(viw))
      end
      let loop = (tv*ti - 1)/(tv + ti + 2)
      let gain = db(loop)
      let phase = cph(loop)*180/pi
      let dcgain = gain[0]
      let here = 0
      if dcgain gt 0
        meas ac margin find phase when gain=0 fall=1
        let here = 180 + margin
      end
      let probed = 1
      if $side eq 1
        if $k eq 7
          let probed = 0
        end
      end
      if probed gt 0
        let pmv = min($pm, here)
        set pm = $&pmv
        let dcv = min($dcmin, dcgain)
        set dcmin = $&dcv
        echo "loop side $side code $k load $load: $&dcgain dB at dc, $&here deg"
      end
    end
  end
end

echo "phase_margin_deg = $pm"
echo "loop_gain_min_db = $dcmin"
echo "startup_ns = $startup_ns"
echo "code_step_ns = $step_read"
echo "code_step_write_ns = $step_write"
echo "line_rise_ns = $rise"
echo "generator_current_ua = $current_ua"
echo "generator_sleep_na = $sleep_na"
.endc
.end
