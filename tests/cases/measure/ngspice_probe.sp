* wrdata layouts from ngspice itself
vclock clock 0 sin(0.9 0.4 800meg 0 0 -90)
rload clock 0 10k
vdd supply 0 1.8
rsupply supply 0 1k
.control
set num_threads=1
tran 25p 3.2n 0 25p
wrdata ngspice_multi.txt v(clock) i(vdd)
set wr_singlescale
wrdata ngspice_single.txt v(clock) i(vdd)
.endc
.end
