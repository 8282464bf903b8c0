.subckt octant_bias vdd vss pd vmid ib_cp ib_vco ib_div ib_ring ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4
+ ib_buf5 ib_buf6 ib_buf7 ib_buf8 ib_buf9 ib_rep ib_repload ib_repdiv icp_trim1 icp_trim0
+ params: ibias=20u rmid=100 vsat=0.1
* POWER-DOWN GATE
.func ion() {{ibias}*0.5*(1-tanh((v(pd,vss)-0.5*v(vdd,vss))/0.05))}
.func cmp(x) {tanh(max(x,0)/{vsat})}
* BIAS CURRENTS FROM VDD
* pump bias up 14 % for each unit of the trim bits (bit 1 two units), as the transistor cell at tt
bcp vdd ib_cp i=ion()*cmp(v(vdd,ib_cp))*(1+0.14*(0.5*(1+tanh((v(icp_trim0,vss)-0.5*v(vdd,vss))/0.05))
+ +1+tanh((v(icp_trim1,vss)-0.5*v(vdd,vss))/0.05))) $ pump bias
bvco vdd ib_vco i=ion()*cmp(v(vdd,ib_vco)) $ oscillator bias
bdiv vdd ib_div i=ion()*cmp(v(vdd,ib_div)) $ divider bias
bring vdd ib_ring i=ion()*cmp(v(vdd,ib_ring)) $ ring bias
bbuf0 vdd ib_buf0 i=ion()*cmp(v(vdd,ib_buf0)) $ phase buffer bias
bbuf1 vdd ib_buf1 i=ion()*cmp(v(vdd,ib_buf1)) $ phase buffer bias
bbuf2 vdd ib_buf2 i=ion()*cmp(v(vdd,ib_buf2)) $ phase buffer bias
bbuf3 vdd ib_buf3 i=ion()*cmp(v(vdd,ib_buf3)) $ phase buffer bias
bbuf4 vdd ib_buf4 i=ion()*cmp(v(vdd,ib_buf4)) $ phase buffer bias
bbuf5 vdd ib_buf5 i=ion()*cmp(v(vdd,ib_buf5)) $ phase buffer bias
bbuf6 vdd ib_buf6 i=ion()*cmp(v(vdd,ib_buf6)) $ phase buffer bias
bbuf7 vdd ib_buf7 i=ion()*cmp(v(vdd,ib_buf7)) $ phase buffer bias
bbuf8 vdd ib_buf8 i=ion()*cmp(v(vdd,ib_buf8)) $ ring divider buffer bias
bbuf9 vdd ib_buf9 i=ion()*cmp(v(vdd,ib_buf9)) $ feedback divider bias
brep vdd ib_rep i=ion()*cmp(v(vdd,ib_rep)) $ replica ring bias
brepload vdd ib_repload i=ion()*cmp(v(vdd,ib_repload)) $ replica ring load bias
brepdiv vdd ib_repdiv i=ion()*cmp(v(vdd,ib_repdiv)) $ replica ring divider bias
* MID SUPPLY
bmid mid_source vss v=0.5*v(vdd,vss) $ half supply
rmid mid_source vmid {rmid} $ divider output resistance
.ends octant_bias
