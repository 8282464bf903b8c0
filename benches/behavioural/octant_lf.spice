.subckt octant_lf out vt_force vmid vss params: rz=25k c1=15p c2=1.5p ron=50 vth=0.9
* LOOP FILTER
rz out zero {rz} $ loop zero resistor
cz zero vss {c1} $ integrating capacitor
cp out vss {c2} $ ripple capacitor
* FORCE SWITCH TO VMID
bforce out vmid i=v(out,vmid)/{ron}*0.5*(1+tanh((v(vt_force,vss)-{vth})/0.05)) $ vt_force high ties out
.ends octant_lf
