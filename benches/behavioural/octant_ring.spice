.subckt octant_ring injp injn inj_en rcode5 rcode4 rcode3 rcode2 rcode1 rcode0 o1p o1n o2p o2n o3p o3n
+ o4p o4n ib vdd vss params: itail=480u rl=1k cl=237f vk=0.1 kinj={3/7} vkinj=0.1 ftune=0.01
+ ikick=50u rload=30k
* BIAS INPUT
rload ib vss {rload} $ diode-like bias load
* TUNING CODE, RATE FACTOR ON ALL LOAD CURRENTS
.func bit(x) {0.5*(1+tanh((x-0.5*v(vdd,vss))/0.05))}
.func sg(x,w) {0.5*(1+tanh(x/w))}
.func rate() {1+{ftune}*(v(code,vss)-32)}
bcode code vss v=32*bit(v(rcode5,vss))+16*bit(v(rcode4,vss))+8*bit(v(rcode3,vss))+4*bit(v(rcode2,vss))+2*bit(v(rcode1,vss))+bit(v(rcode0,vss)) $ ring code
* STAGE 1, CROSSED FEEDBACK
b1p o1p vss i={itail}*rate()*(1-sg(v(o4n,o4p),{vk})) $ pair left drain
b1n o1n vss i={itail}*rate()*sg(v(o4n,o4p),{vk}) $ pair right drain
rl1p vdd o1p {rl} $ swing 0.4 V
br1p vdd o1p i=(rate()-1)*v(vdd,o1p)/{rl} $ load rate by code
c1p o1p vdd {cl} $ stage delay
rl1n vdd o1n {rl} $ swing 0.4 V
br1n vdd o1n i=(rate()-1)*v(vdd,o1n)/{rl} $ load rate by code
c1n o1n vdd {cl} $ stage delay
* STAGE 2
b2p o2p vss i={itail}*rate()*(1-sg(v(o1p,o1n),{vk})) $ pair left drain
b2n o2n vss i={itail}*rate()*sg(v(o1p,o1n),{vk}) $ pair right drain
rl2p vdd o2p {rl} $ swing 0.4 V
br2p vdd o2p i=(rate()-1)*v(vdd,o2p)/{rl} $ load rate by code
c2p o2p vdd {cl} $ stage delay
rl2n vdd o2n {rl} $ swing 0.4 V
br2n vdd o2n i=(rate()-1)*v(vdd,o2n)/{rl} $ load rate by code
c2n o2n vdd {cl} $ stage delay
* STAGE 3
b3p o3p vss i={itail}*rate()*(1-sg(v(o2p,o2n),{vk})) $ pair left drain
b3n o3n vss i={itail}*rate()*sg(v(o2p,o2n),{vk}) $ pair right drain
rl3p vdd o3p {rl} $ swing 0.4 V
br3p vdd o3p i=(rate()-1)*v(vdd,o3p)/{rl} $ load rate by code
c3p o3p vdd {cl} $ stage delay
rl3n vdd o3n {rl} $ swing 0.4 V
br3n vdd o3n i=(rate()-1)*v(vdd,o3n)/{rl} $ load rate by code
c3n o3n vdd {cl} $ stage delay
* STAGE 4
b4p o4p vss i={itail}*rate()*(1-sg(v(o3p,o3n),{vk})) $ pair left drain
b4n o4n vss i={itail}*rate()*sg(v(o3p,o3n),{vk}) $ pair right drain
rl4p vdd o4p {rl} $ swing 0.4 V
br4p vdd o4p i=(rate()-1)*v(vdd,o4p)/{rl} $ load rate by code
c4p o4p vdd {cl} $ stage delay
rl4n vdd o4n {rl} $ swing 0.4 V
br4n vdd o4n i=(rate()-1)*v(vdd,o4n)/{rl} $ load rate by code
c4n o4n vdd {cl} $ stage delay
* INJECTION INTO STAGE 1
.func ien() {bit(v(inj_en,vss))}
binjp o1p vss i={kinj*itail}*rate()*ien()*(1-sg(v(injp,injn),{vkinj})) $ injection left drain
binjn o1n vss i={kinj*itail}*rate()*ien()*sg(v(injp,injn),{vkinj}) $ injection right drain
* START-UP KICK
bkick o1n vss i={ikick}*exp(-time/200p) $ breaks the symmetric state
.ends octant_ring
