pulse-octant block noise: reference input, CML divider, ring cell and phase buffer at their crossings
* The models, cells, codes, held voltages and analyses come from block_noise_setup.spice, which
* octant/noise.py writes into its run folder for the corner that signoff gives. Each block is held at the
* bias point where its edge or its current counts, and .noise reads its output there.
.include block_noise_setup.spice

* SUPPLIES
* vsup is the input source that .noise needs; its ac drive is set to zero before the ac run
vsup vdd 0 dc {vdd_run} ac 1
vgnd vss 0 0
vpd pd 0 0
venable enable 0 {vdd_run}
vlow low 0 0

* BIAS
xbias vdd vss pd vmid ib_cp ib_vco ib_div ib_ring ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ib_buf6
+ ib_buf7 ib_buf8 ib_buf9 ib_rep ib_repload ib_repdiv icp_trim1 icp_trim0 octant_bias
* pump current step 0, the tt band's: the noise bench passes no band
vtrim1 icp_trim1 0 0
vtrim0 icp_trim0 0 0
rspare_vco ib_vco 0 30k
rspare1 ib_buf1 0 30k
rspare3 ib_buf3 0 30k
rspare4 ib_buf4 0 30k
rspare5 ib_buf5 0 30k
rspare7 ib_buf7 0 30k
rspare8 ib_buf8 0 30k
rspare9 ib_buf9 0 30k
rspare_rep ib_rep 0 30k
rspare_repload ib_repload 0 30k
rspare_repdiv ib_repdiv 0 30k
* the pump's noise is taken in benches/pump_noise.sp
rspare_cp ib_cp 0 30k

* REFERENCE INPUT
* 200 ohm source at the PFD's switching level for .noise (its 100 ps edge: benches/reference_edge.sp).
vref ref_drive 0 dc {vdd_run / 2} pulse(0 {vdd_run} 1n 100p 100p 4n 10n)
rref ref_drive ref_in 200
xpfd ref_in low up upb dn dnb vdd vss octant_pfd

* CML DIVIDER, SLAVE TRACKING
* The tank side is ideal; the clock nodes are held through 1 kH at their voltages at the output's crossing,
* and the master's outputs are held at their common mode, so the slave sits at its crossing.
vdiv_inp div_inp 0 {tank_common}
vdiv_inn div_inn 0 {tank_common}
xdiv div_inp div_inn div_outp div_outn ib_div vdd vss octant_div2cml
vclock_p clock_p_hold 0 {clock_p}
lclock_p clock_p_hold xdiv.clock_p 1k
vclock_n clock_n_hold 0 {clock_n}
lclock_n clock_n_hold xdiv.clock_n 1k
vmaster_p xdiv.master_p 0 {master_common}
vmaster_n xdiv.master_n 0 {master_common}
cdiv_outp div_outp 0 60f $ ring injection gates and feedback c2c input, estimated
cdiv_outn div_outn 0 60f $ ring injection gates and feedback c2c input, estimated

* RING, THIRD CELL AT ITS CROSSING
* The second cell's outputs are held at the ring's common mode, which breaks the loop there and puts the
* third cell at its crossing. Injection is on, its inputs at their common mode.
vrcode5 rcode5 0 {bit5}
vrcode4 rcode4 0 {bit4}
vrcode3 rcode3 0 {bit3}
vrcode2 rcode2 0 {bit2}
vrcode1 rcode1 0 {bit1}
vrcode0 rcode0 0 {bit0}
vinj_p ring_injp 0 {injection_common}
vinj_n ring_injn 0 {injection_common}
xring ring_injp ring_injn enable rcode5 rcode4 rcode3 rcode2 rcode1 rcode0 o1p o1n o2p o2n o3p o3n o4p o4n
+ ib_ring vdd vss octant_ring
vo2p o2p 0 {ring_common}
vo2n o2n 0 {ring_common}
xload2 o3p o3n ph2 ib_buf2 vdd vss octant_c2c
xload6 o3n o3p ph6 ib_buf6 vdd vss octant_c2c
cph2 ph2 0 20f
cph6 ph6 0 20f

* PHASE BUFFER AT ITS CROSSING
* Both inputs at the ring's common mode; their ac drive, zero in the noise runs, gives the gain at 800 MHz
* that refers the output noise back to the ring's edge.
vbuffer_p buffer_inp 0 dc {ring_common} ac 0
vbuffer_n buffer_inn 0 dc {ring_common} ac 0
xph0 buffer_inp buffer_inn ph0 ib_buf0 vdd vss octant_c2c
cph0 ph0 0 20f

.end
