.subckt octant_div2cml inp inn outp outn ib vdd vss

* BIAS DIODE
xbias_diode ib ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 20 uA reference, mirror unit

* INPUT COUPLING AND CLOCK BIAS
xcouple_p inp clock_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 fF, 0.8 of the tank swing kept
xcouple_n inn clock_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 fF, 0.8 of the tank swing kept
xclock_top vdd clock_bias vss sky130_fd_pr__res_high_po w=0.35 l=26 $ divider to 0.66 vdd
xclock_bottom clock_bias vss vss sky130_fd_pr__res_high_po w=0.35 l=52 $ divider to 0.66 vdd
xfeed_p clock_bias clock_p vss sky130_fd_pr__res_high_po w=0.35 l=23 $ 20 kOhm, far above coupling reactance
xfeed_n clock_bias clock_n vss sky130_fd_pr__res_high_po w=0.35 l=23 $ 20 kOhm, far above coupling reactance

* MASTER LATCH TRANSPARENT WHILE INP HIGH
xmaster_load_p vdd master_p vss sky130_fd_pr__res_high_po w=1.41 l=1.25 $ 0.4 V swing at 0.75 mA
xmaster_load_n vdd master_n vss sky130_fd_pr__res_high_po w=1.41 l=1.25 $ 0.4 V swing at 0.75 mA
xmaster_track_p master_p outp master_sense vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ full switch at 0.4 V
xmaster_track_n master_n outn master_sense vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ full switch at 0.4 V
xmaster_hold_p master_n master_p master_hold vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ regenerates at 0.15 V input
xmaster_hold_n master_p master_n master_hold vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ regenerates at 0.15 V input
xmaster_clock_p master_sense clock_p master_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ steers at 0.15 V peak
xmaster_clock_n master_hold clock_n master_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ steers at 0.15 V peak
xmaster_tail master_tail ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=40 m=40 $ 0.75 mA mirror at low tail voltage

* SLAVE LATCH TRANSPARENT WHILE INN HIGH
xslave_load_p vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=1.25 $ 0.4 V swing at 0.75 mA
xslave_load_n vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=1.25 $ 0.4 V swing at 0.75 mA
xslave_track_p outn master_p slave_sense vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ full switch at 0.4 V
xslave_track_n outp master_n slave_sense vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ full switch at 0.4 V
xslave_hold_p outn outp slave_hold vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ regenerates at 0.15 V input
xslave_hold_n outp outn slave_hold vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ regenerates at 0.15 V input
xslave_clock_p slave_sense clock_n slave_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ steers at 0.15 V peak
xslave_clock_n slave_hold clock_p slave_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ steers at 0.15 V peak
xslave_tail slave_tail ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=40 m=40 $ 0.75 mA mirror at low tail voltage

* ESTIMATED WIRE LOADS
cwire_master_p master_p vss 5f $ estimated wire load, master to slave
cwire_master_n master_n vss 5f $ estimated wire load, master to slave
cwire_outp outp vss 20f $ estimated wire load, route to ring and c2c
cwire_outn outn vss 20f $ estimated wire load, route to ring and c2c
.ends octant_div2cml
