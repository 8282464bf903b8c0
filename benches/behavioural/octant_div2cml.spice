.subckt octant_div2cml inp inn outp outn ib vdd vss params: vsw=0.4 tedge=30p vclk=0.1 vgap=0.3 cst=10f
+ gst=1m rload=30k
* BIAS INPUT
rload ib vss {rload} $ diode-like bias load
* CLOCK PHASES, GAP AGAINST RACE
.func ckm() {0.5*(1-tanh((v(inp,inn)+{vgap})/{vclk}))}
.func cks() {0.5*(1+tanh(v(inp,inn)/{vclk}))}
.func st(x) {0.5*(1+tanh((x-0.5)/0.2))}
* TOGGLE FLIP-FLOP, MASTER AND SLAVE
bm vss master i={gst}*(ckm()*(1-st(v(slave,vss))-v(master,vss)) + (1-ckm())*0.2*(st(v(master,vss))-v(master,vss))) $ master, D from slave inverse
cm master vss {cst} $ state
bs vss slave i={gst}*(cks()*(st(v(master,vss))-v(slave,vss)) + (1-cks())*0.2*(st(v(slave,vss))-v(slave,vss))) $ slave
cs slave vss {cst} $ state
* CML OUTPUTS
bo vss edge i={gst}*(st(v(slave,vss))-v(edge,vss)) $ output edge
co edge vss {tedge*gst/2.2} $ edge rate
bop outp vss v=v(vdd,vss)-{vsw}*(1-v(edge,vss)) $ positive output
bon outn vss v=v(vdd,vss)-{vsw}*v(edge,vss) $ negative output
.ends octant_div2cml
