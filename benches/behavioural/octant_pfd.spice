.subckt octant_pfd ref fb up upb dn dnb vdd vss params: tdrst=170p tedge=50p cst=10f gst=1m
* LOGIC LEVELS
.func lg(x) {0.5*(1+tanh((x-0.5*v(vdd,vss))/0.15))}
.func st(x) {0.5*(1+tanh((x-0.5)/0.08))}
.func hold(x) {st(x)-x}
* UP FLIP-FLOP, MASTER AND SLAVE
bum vss up_master i={gst}*((1-lg(v(ref,vss)))*(1-st(v(reset,vss)))*(1-v(up_master,vss)) - st(v(reset,vss))*v(up_master,vss) + lg(v(ref,vss))*(1-st(v(reset,vss)))*0.2*hold(v(up_master,vss))) $ master, D high
cum up_master vss {cst} $ state
bus vss up_slave i={gst}*(lg(v(ref,vss))*(1-st(v(reset,vss)))*(v(up_master,vss)-v(up_slave,vss)) - st(v(reset,vss))*v(up_slave,vss) + (1-lg(v(ref,vss)))*(1-st(v(reset,vss)))*0.2*hold(v(up_slave,vss))) $ slave
cus up_slave vss {cst} $ state
* DOWN FLIP-FLOP, MASTER AND SLAVE
bdm vss down_master i={gst}*((1-lg(v(fb,vss)))*(1-st(v(reset,vss)))*(1-v(down_master,vss)) - st(v(reset,vss))*v(down_master,vss) + lg(v(fb,vss))*(1-st(v(reset,vss)))*0.2*hold(v(down_master,vss))) $ master, D high
cdm down_master vss {cst} $ state
bds vss down_slave i={gst}*(lg(v(fb,vss))*(1-st(v(reset,vss)))*(v(down_master,vss)-v(down_slave,vss)) - st(v(reset,vss))*v(down_slave,vss) + (1-lg(v(fb,vss)))*(1-st(v(reset,vss)))*0.2*hold(v(down_slave,vss))) $ slave
cds down_slave vss {cst} $ state
* RESET DELAY
brst vss reset_delay i={gst}*(st(v(up_slave,vss))*st(v(down_slave,vss))-v(reset_delay,vss)) $ and gate
crst reset_delay vss {(tdrst-18p)*gst/0.69} $ reset delay
brst2 vss reset i={gst}*(st(v(reset_delay,vss))-v(reset,vss)) $ reset restore
crst2 reset vss {cst} $ state
* OUTPUT EDGES
bupo vss up_edge i={gst}*(st(v(up_slave,vss))-v(up_edge,vss)) $ up edge
cupo up_edge vss {tedge*gst/2.2} $ edge rate
bdno vss down_edge i={gst}*(st(v(down_slave,vss))-v(down_edge,vss)) $ down edge
cdno down_edge vss {tedge*gst/2.2} $ edge rate
bup up vss v=v(vdd,vss)*v(up_edge,vss) $ up driver
bupb upb vss v=v(vdd,vss)*(1-v(up_edge,vss)) $ up inverse driver
bdn dn vss v=v(vdd,vss)*v(down_edge,vss) $ down driver
bdnb dnb vss v=v(vdd,vss)*(1-v(down_edge,vss)) $ down inverse driver
.ends octant_pfd
