.subckt octant_vco tp tn vtune band3 band2 band1 band0 vmid ib vdd vss params: fmid=1.6e9 fstep=0.015
+ kvco=80e6 amp=0.6 rs=2 fbase=1.6e9 rload=30k
* BIAS INPUT
rload ib vss {rload} $ diode-like bias load
* BAND CODE
.func bit(x) {0.5*(1+tanh((x-0.5*v(vdd,vss))/0.05))}
bcode code vss v=8*bit(v(band3,vss))+4*bit(v(band2,vss))+2*bit(v(band1,vss))+bit(v(band0,vss)) $ band code
* FREQUENCY AND PHASE INTEGRATOR
bfreq frequency vss v=1e-9*({fmid}*(1+{fstep}*(7.5-v(code,vss)))+{kvco}*v(vtune,vmid)) $ frequency in GHz
bphase vss phase i=(time>0 ? 1e9*(v(frequency,vss)-1e-9*{fbase}) : 0) $ excess phase in cycles
cphase phase vss 1 $ phase integrator
rphase phase vss 1e15 $ dc path
* TANK DRIVERS
btp drive_pos vss v=0.5*v(vdd,vss)+{amp}*cos(2*pi*({fbase}*time+v(phase,vss))) $ tank swing
btn drive_neg vss v=0.5*v(vdd,vss)-{amp}*cos(2*pi*({fbase}*time+v(phase,vss))) $ tank swing
rtp drive_pos tp {rs} $ driver resistance
rtn drive_neg tn {rs} $ driver resistance
.ends octant_vco
