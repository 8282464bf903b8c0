.subckt octant_c2c inp inn out ib vdd vss params: vlin=0.01 tau=15p gst=1 rload=30k
* BIAS INPUT
rload ib vss {rload} $ diode-like bias load
* COMPARATOR AND EDGE
bcmp vss edge i={gst}*(0.5*(1+tanh(v(inp,inn)/{vlin}))-v(edge,vss)) $ limiting gain
ccf edge vss {tau*gst} $ edge rate
bout out vss v=v(vdd,vss)*v(edge,vss) $ output driver
.ends octant_c2c
