.subckt octant_ring injp injn inj_en rcode5 rcode4 rcode3 rcode2 rcode1 rcode0 o1p o1n o2p o2n o3p o3n o4p o4n
+ ib vdd vss

* CODE DRIVERS
xcodep5a code5a rcode5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.69 l=0.15 ad=0.7801 as=0.7801 pd=5.96 ps=5.96 $ 6 fF on the logic's 1 kOhm
xcoden5a code5a rcode5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ P/N 3.2 evens rise and fall
xcodep5b code5b code5a vdd vdd sky130_fd_pr__pfet_01v8 w=10.75 l=0.15 ad=3.1175 as=3.1175 pd=22.08 ps=22.08 $ fanout of four
xcoden5b code5b code5a vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ fanout of four
xcodep5c bankgate5 code5b vdd vdd sky130_fd_pr__pfet_01v8 w=42.88 l=0.15 ad=12.4352 as=12.4352 pd=86.34 ps=86.34 $ 330 fF of bank gates
xcoden5c bankgate5 code5b vbpon vss sky130_fd_pr__nfet_01v8 w=13.4 l=0.15 ad=3.886 as=3.886 pd=27.38 ps=27.38 $ on: the bit's gates at vbpon, as the fixed share's at vbp
xcodep4a code4a rcode4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.34 l=0.15 ad=0.3886 as=0.3886 pd=3.26 ps=3.26 $ 3 fF on the logic's 1 kOhm
xcoden4a code4a rcode4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ P/N 3.2 evens rise and fall
xcodep4b code4b code4a vdd vdd sky130_fd_pr__pfet_01v8 w=5.38 l=0.15 ad=1.5602 as=1.5602 pd=11.34 ps=11.34 $ fanout of four
xcoden4b code4b code4a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fanout of four
xcodep4c bankgate4 code4b vdd vdd sky130_fd_pr__pfet_01v8 w=21.44 l=0.15 ad=6.2176 as=6.2176 pd=43.46 ps=43.46 $ 165 fF of bank gates
xcoden4c bankgate4 code4b vbpon vss sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ on: the bit's gates at vbpon, as the fixed share's at vbp
xcodep3a code3a rcode3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.15 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ minimum: 2 fF on the logic
xcoden3a code3a rcode3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xcodep3b code3b code3a vdd vdd sky130_fd_pr__pfet_01v8 w=8.04 l=0.15 ad=2.3316 as=2.3316 pd=16.66 ps=16.66 $ oversized: the first stage's delay matches bit 5's chain
xcoden3b code3b code3a vss vss sky130_fd_pr__nfet_01v8 w=3.35 l=0.15 ad=0.9715 as=0.9715 pd=7.28 ps=7.28 $ delay, not drive
xcodep3c bankgate3 code3b vdd vdd sky130_fd_pr__pfet_01v8 w=8.06 l=0.15 ad=2.3374 as=2.3374 pd=16.7 ps=16.7 $ 83 fF of bank gates
xcoden3c bankgate3 code3b vbpon vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ on: the bit's gates at vbpon, as the fixed share's at vbp
xcodep2a code2a rcode2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.15 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ minimum: 2 fF on the logic
xcoden2a code2a rcode2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xcodep2b code2b code2a vdd vdd sky130_fd_pr__pfet_01v8 w=8.52 l=0.15 ad=2.4708 as=2.4708 pd=17.62 ps=17.62 $ oversized: the first stage's delay matches bit 5's chain
xcoden2b code2b code2a vss vss sky130_fd_pr__nfet_01v8 w=3.55 l=0.15 ad=1.0295 as=1.0295 pd=7.68 ps=7.68 $ delay, not drive
xcodep2c bankgate2 code2b vdd vdd sky130_fd_pr__pfet_01v8 w=4.03 l=0.15 ad=1.1687 as=1.1687 pd=8.64 ps=8.64 $ 41 fF of bank gates
xcoden2c bankgate2 code2b vbpon vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ on: the bit's gates at vbpon, as the fixed share's at vbp
xcodep1a code1a rcode1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.15 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ minimum: 2 fF on the logic
xcoden1a code1a rcode1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xcodep1b code1b code1a vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ oversized: the first stage's delay matches bit 5's chain
xcoden1b code1b code1a vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ delay, not drive
xcodep1c bankgate1 code1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.15 ad=0.5858 as=0.5858 pd=4.62 ps=4.62 $ 21 fF of bank gates
xcoden1c bankgate1 code1b vbpon vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on: the bit's gates at vbpon, as the fixed share's at vbp
xcodep0a code0a rcode0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.15 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ minimum: 2 fF on the logic
xcoden0a code0a rcode0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xcodep0b code0b code0a vdd vdd sky130_fd_pr__pfet_01v8 w=9.12 l=0.15 ad=2.6448 as=2.6448 pd=18.82 ps=18.82 $ oversized: the first stage's delay matches bit 5's chain
xcoden0b code0b code0a vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18 $ delay, not drive
xcodep0c bankgate0 code0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.15 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ 10 fF of bank gates
xcoden0c bankgate0 code0b vbpon vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on: the bit's gates at vbpon, as the fixed share's at vbp
xenp inj_enb inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement for the second ramp
xenn inj_enb inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ahead of the ramps, never after them

* BIAS MIRROR
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA diode
xireftail ireftail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA amplifier tail
xloadtail loadtail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA amplifier tail
xswingtail swingtail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA amplifier tail

* LOAD REFERENCE
* The first amplifier sinks from xref the current that drops vdd/6 across it (vdd - refv), and
* xrepsink copies that current into the replica. xibm adds a share of ib, the bias cell's PTAT current
* over res_high_po (+0.34 %/C, and it does not follow vdd). The second amplifier sets vbp so that the
* replica drops vdd/6 at the sum, so the loads at vbp (the bank and the fixed PMOS share) gain
* conductance with temperature against the devices' slowing (design review D8).
xref vdd refnode vss sky130_fd_pr__res_high_po w=1.41 l=114 $ 11 uA at tt, 0.56 of the replica's current
xibm repnode ib vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=1 ad=0.25 as=0.25 pd=2.4 ps=2.4 $ 0.42 of ib, 0.44 of the replica's current: the loads' temperature slope; l as the diode's, since a longer one moves the share with temperature
xrefsink refnode irefgate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 11 uA at tt, refv over R; 16 times the area of w 2 l 1, for the copy's match
xrepsink repnode irefgate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same current, same Vds, same area
xirefinp irefdiodep refnode ireftail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 mV offset sigma
xirefinn irefdioden refv ireftail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 mV offset sigma
xirefpd irefdiodep irefdiodep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror diode
xirefpo irefgate irefdiodep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sources into irefgate
xirefnd irefdioden irefdioden vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror diode
xirefnm ireffold irefdioden vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ folds to the sink
xireffd ireffold ireffold vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink diode
xireffo irefgate ireffold vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sinks from irefgate
xirefcap irefgate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF dominant pole
xrep repnode vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 mult=3 m=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three units of w 0.42 l 0.6: the reference that the fixed share and bank are sized from
xloadinp loaddiodep repnode loadtail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 mV offset sigma
xloadinn loaddioden refnode loadtail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 mV offset sigma
xloadpd loaddiodep loaddiodep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ short for headroom at 1.5 V input
xloadpo loadcasc loaddiodep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sources into vbp
xloadpc vbp vss loadcasc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds the mirror at the diode's Vds
xloadnd loaddioden loaddioden vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror diode
xloadnm loadfold loaddioden vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ folds to the sink
xloadfd loadfold loadfold vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink diode
xloadfo vbp loadfold vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ saturated down to vbp 0.1 V
xvbpcap vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF dominant pole
xvbponres vbp vbpon vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm: a bit's gate line charge stays off vbp
xvbponcap vbpon vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF: takes that charge

* SWING REFERENCE
* Equal res_high_po units: vswref is 6/18 of vdd below vdd (0.6 V, for 0.4 V pp on the ring)
* and refv 3/18 of vdd below vdd.
xswdiv1 vdd swdiv1 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kOhm units, 10 uA
xswdiv2 swdiv1 swdiv2 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ divider unit
xswdiv3 swdiv2 refv vss sky130_fd_pr__res_high_po w=0.69 l=20 $ divider unit
xswdiv4 refv swdiv4 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ divider unit
xswdiv5 swdiv4 swdiv5 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ divider unit
xswdiv6 swdiv5 vswref vss sky130_fd_pr__res_high_po w=0.69 l=20 $ divider unit
xswdiv7 vswref swdiv7 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ divider unit
xswdiv8 swdiv7 swdiv8 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ divider unit
xswdiv9 swdiv8 swdiv9 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ divider unit
xswdiv10 swdiv9 swdiv10 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ divider unit
xswdiv11 swdiv10 swdiv11 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ divider unit
xswdiv12 swdiv11 swdiv12 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ divider unit
xswdiv13 swdiv12 swdiv13 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ divider unit
xswdiv14 swdiv13 swdiv14 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ divider unit
xswdiv15 swdiv14 swdiv15 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ divider unit
xswdiv16 swdiv15 swdiv16 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ divider unit
xswdiv17 swdiv16 swdiv17 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ divider unit
xswdiv18 swdiv17 vss vss sky130_fd_pr__res_high_po w=0.69 l=20 $ divider unit

* SWING REPLICA
* A half cell at a quarter of a stage: every load device of a side is four in series, so the
* replica has a quarter of the conductance at the same code. The amplifier sets vtail so that the
* replica's full tail current drops vdd - vswref, so every stage swings the same at every code
* and corner, and the tail current follows the code's conductance.
xrepfix1 vdd rep_fix1 vss sky130_fd_pr__res_high_po w=1.41 l=13.25 $ fixed part, four in series
xrepfix2 rep_fix1 rep_fix2 vss sky130_fd_pr__res_high_po w=1.41 l=13.25 $ fixed part
xrepfix3 rep_fix2 rep_fix3 vss sky130_fd_pr__res_high_po w=1.41 l=13.25 $ fixed part
xrepfix4 rep_fix3 swingrep vss sky130_fd_pr__res_high_po w=1.41 l=13.25 $ fixed part
xrep1_f rep_f_d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 mult=32 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed PMOS share, four in series
xrep2_f rep_f_d2 vbp rep_f_d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 mult=32 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed PMOS share
xrep3_f rep_f_d3 vbp rep_f_d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 mult=32 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed PMOS share
xrep4_f swingrep vbp rep_f_d3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 mult=32 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed PMOS share
xrep1_b5 rep_b5_d1 bankgate5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=16 m=16 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 5, four in series
xrep2_b5 rep_b5_d2 bankgate5 rep_b5_d1 vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=16 m=16 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 5
xrep3_b5 rep_b5_d3 bankgate5 rep_b5_d2 vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=16 m=16 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 5
xrep4_b5 swingrep bankgate5 rep_b5_d3 vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=16 m=16 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 5
xrep1_b4 rep_b4_d1 bankgate4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=8 m=8 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 4, four in series
xrep2_b4 rep_b4_d2 bankgate4 rep_b4_d1 vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=8 m=8 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 4
xrep3_b4 rep_b4_d3 bankgate4 rep_b4_d2 vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=8 m=8 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 4
xrep4_b4 swingrep bankgate4 rep_b4_d3 vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=8 m=8 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 4
xrep1_b3 rep_b3_d1 bankgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=4 m=4 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 3, four in series
xrep2_b3 rep_b3_d2 bankgate3 rep_b3_d1 vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=4 m=4 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 3
xrep3_b3 rep_b3_d3 bankgate3 rep_b3_d2 vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=4 m=4 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 3
xrep4_b3 swingrep bankgate3 rep_b3_d3 vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=4 m=4 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 3
xrep1_b2 rep_b2_d1 bankgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=2 m=2 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 2, four in series
xrep2_b2 rep_b2_d2 bankgate2 rep_b2_d1 vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=2 m=2 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 2
xrep3_b2 rep_b2_d3 bankgate2 rep_b2_d2 vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=2 m=2 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 2
xrep4_b2 swingrep bankgate2 rep_b2_d3 vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=2 m=2 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 2
xrep1_b1 rep_b1_d1 bankgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 1, four in series
xrep2_b1 rep_b1_d2 bankgate1 rep_b1_d1 vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 1
xrep3_b1 rep_b1_d3 bankgate1 rep_b1_d2 vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 1
xrep4_b1 swingrep bankgate1 rep_b1_d3 vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 1
xrep1_b0 rep_b0_d1 bankgate0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.94 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 0, four in series
xrep2_b0 rep_b0_d2 bankgate0 rep_b0_d1 vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.94 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 0
xrep3_b0 rep_b0_d3 bankgate0 rep_b0_d2 vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.94 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 0
xrep4_b0 swingrep bankgate0 rep_b0_d3 vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.94 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 0
xreppair swingrep vdd reptail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 mult=2 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a quarter of a pair, fully on
xreptail reptail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of a stage tail
xswinginp swingdiodep swingrep swingtail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 mV offset sigma
xswinginn swingdioden vswref swingtail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 mV offset sigma
xswingpd swingdiodep swingdiodep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror diode
xswingpo vtail swingdiodep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sources into vtail
xswingnd swingdioden swingdioden vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror diode
xswingnm swingfold swingdioden vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ folds to the sink
xswingfd swingfold swingfold vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink diode
xswingfo vtail swingfold vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sinks from vtail
xvtailcap vtail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF dominant pole

* RING NODES AND BANK
* No node capacitor and no wire estimate: beyond its devices each node's load is the drawn ring's own
* wiring, which the extraction of the drawn ring gives.
* The bank is switched at its gates: a bit's load devices have their source on vdd and their gate on
* bankgate, which the bit's driver holds at vdd (off) or at vbpon, vbp's copy behind 100 kOhm (on).
* Nothing of an off bit hangs on the node but its drains, the same at every code, so the steps follow the
* weights; with source switches, each bit's middle net hung on the node through its load's channel and the
* drawn ring stepped 6.3 to 7.5 % at the 15 to 16 carry (design failures, the drawn ring).

* STAGE 1 (INJECTED)
xpair1a o1n o4n tail1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=7 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ seven tenths of a pair
xpair1b o1p o4p tail1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=7 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xpair1a
xtail1 tail1 vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=14 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ seven tenths of a stage
xo1pfix vdd o1p vss sky130_fd_pr__res_high_po w=1.41 l=13.25 $ l 13.25: 0.8 of the first fixed conductance, so that code 0 stays under 760 MHz at ff
xo1pf o1p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 mult=32 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 devices at vbp, l 0.75 for 0.8 of the first share: the fixed load follows the reference
xo1p_b5 o1p bankgate5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=16 m=16 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 32 units, 16 devices; w 0.67, 1.6 times the first, so that code 63 clears 840 MHz at ss
xo1p_b4 o1p bankgate4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=8 m=8 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 16 units
xo1p_b3 o1p bankgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=4 m=4 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 8 units
xo1p_b2 o1p bankgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=2 m=2 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 4 units
xo1p_b1 o1p bankgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 2 units, one 48 kOhm device
xo1p_b0 o1p bankgate0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.94 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 1 unit: l 0.94 makes it half of bit 1 (free runs at codes 0 to 2, tt; l 1.07 gave 0.37 of it)
xo1nfix vdd o1n vss sky130_fd_pr__res_high_po w=1.41 l=13.25 $ l 13.25: 0.8 of the first fixed conductance, so that code 0 stays under 760 MHz at ff
xo1nf o1n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 mult=32 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 devices at vbp, l 0.75 for 0.8 of the first share: the fixed load follows the reference
xo1n_b5 o1n bankgate5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=16 m=16 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 5
xo1n_b4 o1n bankgate4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=8 m=8 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 4
xo1n_b3 o1n bankgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=4 m=4 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 3
xo1n_b2 o1n bankgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=2 m=2 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 2
xo1n_b1 o1n bankgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 1
xo1n_b0 o1n bankgate0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.94 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 0

* STAGE 2
xpair2a o2n o1p tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=10 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full switching at 0.4 V
xpair2b o2p o1n tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=10 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xpair2a
xtail2 tail2 vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 mA at the tt trim
xo2pfix vdd o2p vss sky130_fd_pr__res_high_po w=1.41 l=13.25 $ l 13.25: 0.8 of the first fixed conductance, so that code 0 stays under 760 MHz at ff
xo2pf o2p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 mult=32 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 devices at vbp, l 0.75 for 0.8 of the first share: the fixed load follows the reference
xo2p_b5 o2p bankgate5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=16 m=16 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 32 units, 16 devices; w 0.67, 1.6 times the first, so that code 63 clears 840 MHz at ss
xo2p_b4 o2p bankgate4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=8 m=8 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 16 units
xo2p_b3 o2p bankgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=4 m=4 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 8 units
xo2p_b2 o2p bankgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=2 m=2 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 4 units
xo2p_b1 o2p bankgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 2 units, one 48 kOhm device
xo2p_b0 o2p bankgate0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.94 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 1 unit: l 0.94 makes it half of bit 1 (free runs at codes 0 to 2, tt; l 1.07 gave 0.37 of it)
xo2nfix vdd o2n vss sky130_fd_pr__res_high_po w=1.41 l=13.25 $ l 13.25: 0.8 of the first fixed conductance, so that code 0 stays under 760 MHz at ff
xo2nf o2n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 mult=32 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 devices at vbp, l 0.75 for 0.8 of the first share: the fixed load follows the reference
xo2n_b5 o2n bankgate5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=16 m=16 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 5
xo2n_b4 o2n bankgate4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=8 m=8 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 4
xo2n_b3 o2n bankgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=4 m=4 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 3
xo2n_b2 o2n bankgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=2 m=2 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 2
xo2n_b1 o2n bankgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 1
xo2n_b0 o2n bankgate0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.94 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 0

* STAGE 3
xpair3a o3n o2p tail3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=10 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full switching at 0.4 V
xpair3b o3p o2n tail3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=10 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xpair3a
xtail3 tail3 vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 mA at the tt trim
xo3pfix vdd o3p vss sky130_fd_pr__res_high_po w=1.41 l=13.25 $ l 13.25: 0.8 of the first fixed conductance, so that code 0 stays under 760 MHz at ff
xo3pf o3p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 mult=32 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 devices at vbp, l 0.75 for 0.8 of the first share: the fixed load follows the reference
xo3p_b5 o3p bankgate5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=16 m=16 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 32 units, 16 devices; w 0.67, 1.6 times the first, so that code 63 clears 840 MHz at ss
xo3p_b4 o3p bankgate4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=8 m=8 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 16 units
xo3p_b3 o3p bankgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=4 m=4 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 8 units
xo3p_b2 o3p bankgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=2 m=2 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 4 units
xo3p_b1 o3p bankgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 2 units, one 48 kOhm device
xo3p_b0 o3p bankgate0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.94 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 1 unit: l 0.94 makes it half of bit 1 (free runs at codes 0 to 2, tt; l 1.07 gave 0.37 of it)
xo3nfix vdd o3n vss sky130_fd_pr__res_high_po w=1.41 l=13.25 $ l 13.25: 0.8 of the first fixed conductance, so that code 0 stays under 760 MHz at ff
xo3nf o3n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 mult=32 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 devices at vbp, l 0.75 for 0.8 of the first share: the fixed load follows the reference
xo3n_b5 o3n bankgate5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=16 m=16 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 5
xo3n_b4 o3n bankgate4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=8 m=8 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 4
xo3n_b3 o3n bankgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=4 m=4 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 3
xo3n_b2 o3n bankgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=2 m=2 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 2
xo3n_b1 o3n bankgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 1
xo3n_b0 o3n bankgate0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.94 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 0

* STAGE 4
xpair4a o4n o3p tail4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=10 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full switching at 0.4 V
xpair4b o4p o3n tail4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=10 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xpair4a
xtail4 tail4 vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 mA at the tt trim
xo4pfix vdd o4p vss sky130_fd_pr__res_high_po w=1.41 l=13.25 $ l 13.25: 0.8 of the first fixed conductance, so that code 0 stays under 760 MHz at ff
xo4pf o4p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 mult=32 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 devices at vbp, l 0.75 for 0.8 of the first share: the fixed load follows the reference
xo4p_b5 o4p bankgate5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=16 m=16 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 32 units, 16 devices; w 0.67, 1.6 times the first, so that code 63 clears 840 MHz at ss
xo4p_b4 o4p bankgate4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=8 m=8 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 16 units
xo4p_b3 o4p bankgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=4 m=4 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 8 units
xo4p_b2 o4p bankgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=2 m=2 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 4 units
xo4p_b1 o4p bankgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 2 units, one 48 kOhm device
xo4p_b0 o4p bankgate0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.94 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 1 unit: l 0.94 makes it half of bit 1 (free runs at codes 0 to 2, tt; l 1.07 gave 0.37 of it)
xo4nfix vdd o4n vss sky130_fd_pr__res_high_po w=1.41 l=13.25 $ l 13.25: 0.8 of the first fixed conductance, so that code 0 stays under 760 MHz at ff
xo4nf o4n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 mult=32 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 devices at vbp, l 0.75 for 0.8 of the first share: the fixed load follows the reference
xo4n_b5 o4n bankgate5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=16 m=16 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 5
xo4n_b4 o4n bankgate4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=8 m=8 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 4
xo4n_b3 o4n bankgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=4 m=4 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 3
xo4n_b2 o4n bankgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 mult=2 m=2 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 2
xo4n_b1 o4n bankgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.6 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 1
xo4n_b0 o4n bankgate0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.94 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ bit 0

* INJECTION
xinjcapp injp injgp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF coupling
xinjcapn injn injgn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF coupling
xinjresp injbias injgp vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, 10 ns with the coupling
xinjresn injbias injgn vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm bias feed
xbiastop vdd injbias vss sky130_fd_pr__res_high_po w=0.35 l=28 $ injbias at 0.7 vdd
xbiasbot injbias vss vss sky130_fd_pr__res_high_po w=0.35 l=66 $ leaves the cascodes headroom
xbiascap injbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ quiet bias
xinja injdp injgp injtail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3/7 of the feedback pair
xinjb injdn injgn injtail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xinja
xinjtail injtail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=6 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three tenths of a stage

* QUIET PAIR
* A copy of the injection branch driven from o4 like the feedback pair: with injection off it makes
* stage 1 a full stage, and it is the gate dummy that gives o4 the load of a whole pair.
xqcapp o4n quietgp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ same as the injection coupling
xqcapn o4p quietgn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ same as the injection coupling
xqresp injbias quietgp vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same bias feed
xqresn injbias quietgn vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same bias feed
xquieta quietdp quietgp quiettail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the injection pair
xquietb quietdn quietgn quiettail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xquieta
xquiettail quiettail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=6 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the injection tail


* INJECTION RAMPS
* Each ramp is an RC fed from one phase of the enable: vdd when on, 3/4 vdd when off. The two cross
* at 7/8 vdd, where the pairs under the cascodes stay saturated, and no threshold device sits between
* a ramp and the gates it drives.
xrampatop vdd rampa vss sky130_fd_pr__res_high_po w=0.35 l=80 $ 80 kOhm: floor at 3/4 vdd
xrampafeed inj_en rampa vss sky130_fd_pr__res_high_po w=0.35 l=240 $ 240 kOhm, 6 uA when off
xrampacap rampa vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF: 37 ns from 10 to 90 %
xrampbtop vdd rampb vss sky130_fd_pr__res_high_po w=0.35 l=80 $ matches rampa
xrampbfeed inj_enb rampb vss sky130_fd_pr__res_high_po w=0.35 l=240 $ matches rampa
xrampbcap rampb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ matches rampa

* STEERING
* rampa steers the injection pair in and the quiet pair out, rampb the reverse. The idle share goes to
* the dump load, so stage 1's load current and node capacitance stay the same through a ramp.
xsteerip o1n rampa injdp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ w 5: 60 mV of pair headroom at the crossing
xsteerin o1p rampa injdn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ w 5: 60 mV of pair headroom at the crossing
xdumpip dump rampb injdp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ idle path
xdumpin dump rampb injdn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ idle path
xsteerqp o1n rampb quietdp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two cascodes match 3 pair units, w 5 as above
xsteerqn o1p rampb quietdn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two cascodes match 3 pair units, w 5 as above
xdumpqp dump rampa quietdp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ idle path
xdumpqn dump rampa quietdn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ idle path
xdumpload vdd dump vss sky130_fd_pr__res_high_po w=1.41 l=6.5 $ 0.3 V drop keeps the cascodes on

* DUMMY BUFFER INPUTS
* The ring divider's buffer sits on o4, so o1 to o3 each carry a copy of its input stage.
xc2ctail1 c2ctail1 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=7 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 140 uA as in the buffer
xc2cp1 c2cload1p o1p c2ctail1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ buffer input pair
xc2cn1 c2cload1n o1n c2ctail1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ buffer input pair
xc2cloadp1 vdd c2cload1p vss sky130_fd_pr__res_high_po w=1.41 l=11 $ buffer load
xc2cloadn1 vdd c2cload1n vss sky130_fd_pr__res_high_po w=1.41 l=11 $ buffer load
xc2ctail2 c2ctail2 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=7 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 140 uA as in the buffer
xc2cp2 c2cload2p o2p c2ctail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ buffer input pair
xc2cn2 c2cload2n o2n c2ctail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ buffer input pair
xc2cloadp2 vdd c2cload2p vss sky130_fd_pr__res_high_po w=1.41 l=11 $ buffer load
xc2cloadn2 vdd c2cload2n vss sky130_fd_pr__res_high_po w=1.41 l=11 $ buffer load
xc2ctail3 c2ctail3 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=7 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 140 uA as in the buffer
xc2cp3 c2cload3p o3p c2ctail3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ buffer input pair
xc2cn3 c2cload3n o3n c2ctail3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ buffer input pair
xc2cloadp3 vdd c2cload3p vss sky130_fd_pr__res_high_po w=1.41 l=11 $ buffer load
xc2cloadn3 vdd c2cload3n vss sky130_fd_pr__res_high_po w=1.41 l=11 $ buffer load

.ends octant_ring
