ideal lc tank at the oscillator bench settings
* 5 nH and 6 pF differential: 918.88 MHz, no loss

l1 p ct 2.5n
l2 ct n 2.5n
c1 p n 6p
vct ct 0 0.5
.ic v(p)=0.525 v(n)=0.475

.option method=trap
.control
set num_threads=1
tran 9p 300n 0 9p
let tank = v(p) - v(n)
write ideal_tank.raw tank
.endc
.end
