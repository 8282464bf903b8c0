.subckt octant_cp up upb dn dnb cp_en out ib vdd vss params: icp=200u ibnom=20u rload=30k vsat=0.1
* BIAS INPUT
vsense ib ib_load 0 $ bias current sense
rload ib_load vss {rload} $ diode-like bias load
* SWITCHED SOURCES
.func on(x) {0.5*(1+tanh(x/0.2))}
.func en() {0.5*(1+tanh((v(cp_en,vss)-0.5*v(vdd,vss))/0.05))}
bcp vss out i=({icp}/{ibnom})*i(vsense)*en()*(on(v(up,upb))*tanh(max(v(vdd,out),0)/{vsat}) - on(v(dn,dnb))*tanh(max(v(out,vss),0)/{vsat})) $ up sources, down sinks
.ends octant_cp
