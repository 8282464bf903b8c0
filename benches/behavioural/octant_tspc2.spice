.subckt octant_tspc2 clk rstb q qb vdd vss params: tedge=30p vclk=0.1 vgap=0.3 cst=40f gst=1m
* CLOCK PHASES, GAP AGAINST RACE
.func ckm() {0.5*(1-tanh((v(clk,vss)-0.5*v(vdd,vss)+{vgap})/{vclk}))}
.func cks() {0.5*(1+tanh((v(clk,vss)-0.5*v(vdd,vss))/{vclk}))}
.func rst() {0.5*(1-tanh((v(rstb,vss)-0.5*v(vdd,vss))/0.1))}
.func st(x) {0.5*(1+tanh((x-0.5)/0.2))}
* TOGGLE FLIP-FLOP WITH RESET
bm vss master i={gst}*(ckm()*(1-st(v(slave,vss))-v(master,vss)) + (1-ckm())*0.2*(st(v(master,vss))-v(master,vss))) $ master, D from slave inverse
cm master vss {cst} $ state
bs vss slave i={gst}*((1-rst())*(cks()*(st(v(master,vss))-v(slave,vss)) + (1-cks())*0.2*(st(v(slave,vss))-v(slave,vss))) - rst()*v(slave,vss)) $ slave, reset low
cs slave vss {cst} $ state
* OUTPUTS
bo vss edge i={gst}*(st(v(slave,vss))-v(edge,vss)) $ output edge
co edge vss {tedge*gst/2.2} $ edge rate
bq q vss v=v(vdd,vss)*v(edge,vss) $ q driver
bqb qb vss v=v(vdd,vss)*(1-v(edge,vss)) $ qb driver
.ends octant_tspc2
