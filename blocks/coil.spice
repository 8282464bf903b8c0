.subckt octant_coil tp tn vss

* SERIES BRANCH
lcoil tp coil_mid 3n $ 3 nH differential
rcoil coil_mid tn {2*3.14159265*1.6e9*3e-9/coil_q} $ loss for Q at 1.6 GHz

* OXIDE AND SUBSTRATE EACH SIDE
cox_p tp sub_p 60f $ oxide to substrate
rsub_p sub_p vss 400 $ substrate resistance
cox_n tn sub_n 60f $ oxide to substrate
rsub_n sub_n vss 400 $ substrate resistance
.ends octant_coil
